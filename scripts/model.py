"""Tomlux column model against the transistor column."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_equations as equations
from waveform import MeasurementError, read_table, report, run

ROOT = Path(__file__).resolve().parent.parent
PHOTO_AMPS_PER_VOLT = 1e-12

# transistor sweep, as bench/model_sweep.spice lays it out
FIRST_ROW_S = 5.075e-6
ROW_S = 5e-6
CYCLE_S = 50e-9
WINDOW_S = 0.5e-6
SAMPLE_CYCLE = 90
DARK_CHARGE_C = 0.5e-15
SIGNAL_STEP_C = 0.5e-15
READS = 13
SEQUENCER_STOP_NS = 76000.0

# two short reads, as bench/model_reads.spice lays them out; the dark one
# collects from the release at cycle 26 to the signal sample at cycle 20 of
# the next row
LIT_CHARGE_C = 2.5e-15
DARK_A = 0.5e-12
DARK_READ_S = 94 * CYCLE_S

# column line and photodiode of the CTIA block run
AC_TOP_HZ = 1e5
LINEAR_SHIFT_V = (0.0, 0.6)
KNEE_FIT_TOP_C = 12e-15
FLOOR_GAIN_FRACTION = 0.1

# DDS block run, as bench/model_dds.spice lays it out
DDS_ROW_START_S = 6e-6
DDS_READS = 12
DDS_LINEAR_V = (0.0, 0.9)
DDS_SIGNAL_CYCLE = 19.5
DDS_RESET_CYCLE = 83
CH2_F = 1e-12

DECK_INIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""

# name printed, SV parameter, scale to the printed unit
PRINTED = [
    ("cfb_ff", "CFB_F", 1e15),
    ("cp_ff", "CP_F", 1e15),
    ("ctia_gain", "CTIA_GAIN", 1.0),
    ("vstar_v", "VSTAR_V", 1.0),
    ("leakage_fa", "LEAKAGE_A", 1e15),
    ("pedestal_fc", "PEDESTAL_C", 1e15),
    ("knee_loss_mv", "KNEE_LOSS_V", 1e3),
    ("knee_v", "KNEE_V", 1.0),
    ("knee_width_mv", "KNEE_WIDTH_V", 1e3),
    ("col_bottom_v", "COL_BOTTOM_V", 1.0),
    ("ch_ratio", "CH_RATIO", 1.0),
    ("cx_ff", "CX_F", 1e15),
    ("dds_gain", "DDS_GAIN", 1.0),
    ("vtrip_v", "VTRIP_V", 1.0),
    ("x_charge_fc", "X_CHARGE_C", 1e15),
    ("vref_v", "VREF_V", 1.0),
    ("out_top_v", "OUT_TOP_V", 1.0),
    ("out_knee_mv", "OUT_KNEE_V", 1e3),
    ("out_bottom_v", "OUT_BOTTOM_V", 1.0),
]


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def read_printed(path, names):
    """Values from ngspice print lines 'name = value', every name exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: unparsed line '{line}'")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: bad value in '{line}'") from error
        if not np.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        if name in values:
            raise MeasurementError(f"{path}: {name} given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def read_complex(path, signals):
    """An AC wrdata file of real and imaginary parts, signal by signal."""
    table = read_table(path, 4 * len(signals))
    frequency = table[:, 0]
    return frequency, {
        name: table[:, 4 * index + 1] + 1j * table[:, 4 * index + 3] for index, name in enumerate(signals)
    }


def read_waves(path, signals):
    """A transient or DC wrdata file: the scale and each signal."""
    table = read_table(path, 2 * len(signals))
    scale = table[:, 0]
    for index in range(1, len(signals)):
        if not np.allclose(table[:, 2 * index], scale, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path}: scale columns disagree")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale does not rise")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(signals)}


def sample(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:g} s is outside the waveform")
    return float(np.interp(when, time, values))


def island_capacitances(frequency, column, photodiode):
    """Cfb and C_p from the photocurrent's AC response at PD and COL.

    A current of 1 pA leaves PD, so jw[(C_p + Cfb) v(PD) - Cfb v(COL)] + g v(PD)
    = -1 pA at every frequency. The capacitive band up to 100 kHz is fitted by
    least squares.
    """
    band = frequency <= AC_TOP_HZ
    if np.count_nonzero(band) < 2:
        raise MeasurementError("fewer than two AC points in the capacitive band")
    omega = 2 * np.pi * frequency[band]
    columns = np.column_stack([1j * omega * photodiode[band], -1j * omega * column[band], photodiode[band]])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.full(omega.size, -PHOTO_AMPS_PER_VOLT), np.zeros(omega.size)])
    (island, cfb, _), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    cp = island - cfb
    if not (0 < cfb < 100e-15 and 0 < cp < 1e-12):
        raise MeasurementError(f"capacitances out of range: Cfb {cfb:.3g} F, C_p {cp:.3g} F")
    return cfb, cp


def levenberg_marquardt(residual, start, steps=200):
    """Least squares by Levenberg-Marquardt with a numerical Jacobian."""
    point = np.array(start, dtype=float)
    damping = 1e-3
    error = residual(point)
    cost = error @ error
    for _ in range(steps):
        jacobian = np.empty((error.size, point.size))
        for index in range(point.size):
            delta = 1e-6 * max(abs(point[index]), 1e-9)
            moved = point.copy()
            moved[index] += delta
            jacobian[:, index] = (residual(moved) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return point, error
        if np.max(np.abs(step) / np.maximum(np.abs(point), 1e-12)) < 1e-9:
            break
    return point, error


def ctia_static(shift, column, photodiode, cfb, cp, vdda):
    """V*, open-loop gain, knee and floor of the CTIA from its static transfer.

    Every point of the sweep holds the island charge that leaves the column
    line there. The gain is fitted over the linear swing, the knee over the
    charges up to 12 fC, in millivolts of the column line.
    """
    if shift.size < 20:
        raise MeasurementError("the DC sweep holds fewer than 20 points")
    zero = int(np.argmin(np.abs(shift)))
    if abs(shift[zero]) > 1e-6:
        raise MeasurementError("the DC sweep misses zero shift")
    vstar = photodiode[zero]
    charge = cfb * (column - photodiode) + cp * (vstar - photodiode)
    linear = (shift >= LINEAR_SHIFT_V[0]) & (shift <= LINEAR_SHIFT_V[1])
    slope = np.polyfit(column[linear], photodiode[linear], 1)[0]
    if slope >= 0:
        raise MeasurementError("PD does not fall as the column line rises")
    gain = -1 / slope

    with np.errstate(divide="ignore", invalid="ignore"):
        local_gain = -np.gradient(column) / np.gradient(photodiode)
    low = shift < 0
    weak = np.nonzero(low & (local_gain < FLOOR_GAIN_FRACTION * gain))[0]
    floor = column[weak[-1]] if weak.size else column[np.nonzero(low)[0][0]] if np.any(low) else vstar

    parameters = {"CFB_F": cfb, "CP_F": cp, "CTIA_GAIN": gain, "VSTAR_V": vstar, "COL_BOTTOM_V": floor}
    fitted = (charge > 0) & (charge < KNEE_FIT_TOP_C)
    if np.count_nonzero(fitted & (column > np.max(column[linear]))) < 4:
        raise MeasurementError("the DC sweep does not reach past the linear swing")

    def residual(knee):
        trial = dict(parameters, KNEE_LOSS_V=knee[0], KNEE_V=knee[1], KNEE_WIDTH_V=knee[2])
        return 1e3 * (equations.ctia_column(trial, charge[fitted], vdda) - column[fitted])

    knee, error = levenberg_marquardt(residual, [0.02, float(np.max(column[linear])) + 0.3, 0.04])
    if not (knee[0] > 0 and knee[2] > 0):
        raise MeasurementError(f"knee fit failed: {knee}")
    parameters.update(KNEE_LOSS_V=knee[0], KNEE_V=knee[1], KNEE_WIDTH_V=knee[2])
    log(f"CTIA knee fit: largest error {np.max(np.abs(error)):.2f} mV of COL up to {1e15 * KNEE_FIT_TOP_C:.0f} fC")
    return parameters


def dds_capacitances(column_drive, out_drive):
    """CH1/CH2 and the rest of X's capacitance, in units of CH2, from two AC runs.

    Charge balance at X: r (x - y) + (x - z) + c x = 0, with Z on OUT through
    HO. With the column line driven, x is small and r follows from the loop;
    with a current into OUT, x and OUT are large against Y, so 1 + r + c is OUT
    over X. The lowest frequency is taken.
    """
    x1, y1, out1 = (column_drive[name][0] for name in ("x", "y", "out"))
    x2, out2 = (out_drive[name][0] for name in ("x", "out"))
    total = (out2 / x2).real
    ratio = ((total * x1 - out1) / y1).real
    rest = total - 1 - ratio
    if not (0.5 < ratio < 2 and 0 <= rest < 5):
        raise MeasurementError(f"DDS capacitances out of range: CH1/CH2 {ratio:.4g}, X {rest:.4g}")
    return ratio, rest * CH2_F


def dds_reads(time, waves):
    """Column line signal and reset levels and held OUT of each DDS read."""
    reads = []
    for index in range(DDS_READS):
        start = DDS_ROW_START_S + index * ROW_S
        reads.append((
            sample(time, waves["col"], start + DDS_SIGNAL_CYCLE * CYCLE_S),
            sample(time, waves["col"], start + DDS_RESET_CYCLE * CYCLE_S),
            sample(time, waves["out"], start + SAMPLE_CYCLE * CYCLE_S),
        ))
    trip = sample(time, waves["x"], DDS_ROW_START_S + DDS_SIGNAL_CYCLE * CYCLE_S)
    vref = sample(time, waves["vref"], DDS_ROW_START_S + SAMPLE_CYCLE * CYCLE_S)
    return np.array(reads), trip, vref


def dds_static(reads, trip, vref, ratio, cx):
    """Open-loop gain, X charge and OUT limits from the DDS reads.

    The gain follows from the slope of OUT over the linear reads and the
    capacitances; the limits from a soft clip fitted to every read.
    """
    step = reads[:, 0] - reads[:, 1]
    linear = (step >= DDS_LINEAR_V[0] - 1e-3) & (step <= DDS_LINEAR_V[1] + 1e-3)
    if np.count_nonzero(linear) < 3:
        raise MeasurementError("fewer than three DDS reads in the linear range")
    slope, offset = np.polyfit(step[linear], reads[linear, 2], 1)
    total = 1 + ratio + cx / CH2_F
    if not 0 < slope < ratio:
        raise MeasurementError(f"DDS slope {slope:.4g} is not below CH1/CH2 {ratio:.4g}")
    gain = total / (ratio / slope - 1)
    # offset = (VREF - Qx/CH2 + total Vtrip / A) / (1 + total / A)
    x_charge = CH2_F * (vref + total * trip / gain - offset * (1 + total / gain))
    parameters = {"CH2_F": CH2_F, "CH_RATIO": ratio, "CX_F": cx, "DDS_GAIN": gain, "VTRIP_V": trip,
                  "X_CHARGE_C": x_charge, "VREF_V": vref}

    def residual(limits):
        trial = dict(parameters, OUT_TOP_V=limits[0], OUT_KNEE_V=limits[1], OUT_BOTTOM_V=limits[2])
        return 1e3 * (equations.dds_out(trial, reads[:, 0], reads[:, 1]) - reads[:, 2])

    limits, error = levenberg_marquardt(residual, [float(np.max(reads[:, 2])) + 0.1, 0.03,
                                                   float(np.min(reads[:, 2])) - 0.02])
    if not limits[1] > 0:
        raise MeasurementError(f"OUT limit fit failed: {limits}")
    parameters.update(OUT_TOP_V=limits[0], OUT_KNEE_V=limits[1], OUT_BOTTOM_V=limits[2])
    log(f"DDS fit: slope {slope:.5f}, largest error {np.max(np.abs(error)):.2f} mV of OUT")
    return parameters


def read_parameters(parameters, reads, vdda):
    """Loop gain, V*, pedestal and X charge from two short reads of the transistor column.

    The column line has not quite settled at its signal sample, by a few mV
    that shrink as the signal grows, so the gain and the X charge are taken
    from the reads at the sample rather than from the static sweep. The gain
    is the one that moves the column line by the 2 fC between the reads, and
    the X charge the one that puts the model's OUT where the dark read holds
    it. V* is the column line with M4 on, and the pedestal the charge that
    leaves the column line at its reset level.
    """
    cfb, island = parameters["CFB_F"], parameters["CFB_F"] + parameters["CP_F"]
    rise = reads["lit_col_v"] - reads["signal_col_v"]
    if rise <= 0:
        raise MeasurementError("the column line does not rise with the charge of the second read")
    knee = island * float(equations.knee_loss(parameters, reads["lit_col_v"])
                          - equations.knee_loss(parameters, reads["signal_col_v"]))
    effective = (LIT_CHARGE_C - DARK_CHARGE_C - knee) / rise
    if effective <= cfb:
        raise MeasurementError(f"the reads give {1e15 * effective:.4f} fF, not above Cfb {1e15 * cfb:.4f} fF")
    parameters = dict(parameters, CTIA_GAIN=island / (effective - cfb), VSTAR_V=reads["reset_v"])
    parameters["PEDESTAL_C"] = float(equations.island_charge(parameters, reads["reset_col_v"]))

    dark = DARK_CHARGE_C + (DARK_A + parameters["LEAKAGE_A"]) * DARK_READ_S
    low, high = -200e-15, 200e-15
    for _ in range(80):
        middle = 0.5 * (low + high)
        held = float(equations.read_out(dict(parameters, X_CHARGE_C=middle), dark, vdda))
        if held > reads["out_v"]:
            low = middle
        else:
            high = middle
    parameters["X_CHARGE_C"] = 0.5 * (low + high)
    log(f"short reads: effective Cfb {1e15 * effective:.4f} fF, CTIA gain {parameters['CTIA_GAIN']:.0f}, "
        f"X charge {1e15 * parameters['X_CHARGE_C']:.3f} fC")
    return parameters


def sweep_reads(time, photo, out):
    """Charge of each read, integrated from the photocurrent, and its held OUT."""
    charges, outputs = [], []
    for index in range(READS):
        start = FIRST_ROW_S + index * ROW_S + 86 * CYCLE_S
        end = start + ROW_S - 84 * CYCLE_S
        window = (time >= start) & (time <= end)
        if np.count_nonzero(window) < 3:
            raise MeasurementError(f"read {index}: its charge window holds no points")
        charge = PHOTO_AMPS_PER_VOLT * np.trapezoid(photo[window], time[window])
        expected = DARK_CHARGE_C + index * SIGNAL_STEP_C
        if abs(charge - expected) > 0.01 * expected + 2e-18:
            raise MeasurementError(f"read {index}: {1e15 * charge:.4f} fC delivered, {1e15 * expected:.4f} fC expected")
        charges.append(expected)
        outputs.append(sample(time, out, FIRST_ROW_S + (index + 1) * ROW_S + SAMPLE_CYCLE * CYCLE_S))
    return np.array(charges), np.array(outputs)


def read_model_reads(text, reads=READS):
    """Reads that the model bench printed as 'read INDEX CHARGE OUT'."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("read "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"model bench: unparsed line '{line}'")
        try:
            rows[int(fields[1])] = (float(fields[2]), float(fields[3]))
        except ValueError as error:
            raise MeasurementError(f"model bench: bad value in '{line}'") from error
    if sorted(rows) != list(range(reads)):
        raise MeasurementError(f"model bench printed reads {sorted(rows)}, expected 0 to {reads - 1}")
    values = np.array([rows[index] for index in range(reads)])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("model bench printed a value that is not finite")
    return values[:, 0], values[:, 1]


def agreement(transistor, model):
    """Largest |model - transistor| in percent of the transistor's full scale.

    Full scale is OUT at the last read (6 fC of signal) less OUT at the first
    (no signal).
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size < 2:
        raise MeasurementError("model and transistor reads do not pair up")
    full_scale = transistor[-1] - transistor[0]
    if full_scale <= 0:
        raise MeasurementError("the transistor response does not rise over the sweep")
    return 100 * float(np.max(np.abs(model - transistor))) / full_scale


def defparams(parameters, instance):
    """A module of defparams that sets every model parameter of an instance."""
    lines = "".join(f"    defparam {instance}.{name} = {value:.9e};\n" for name, value in sorted(parameters.items()))
    return f"module model_parameters;\n{lines}endmodule\n"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"environment lacks {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name} names no file: {os.environ[name]}")
    return folder, float(os.environ["SIGNOFF_VDD"])


def command(arguments, folder, log_name):
    """Run a tool in the run folder, its output in a log; fail on a non-zero exit."""
    log_path = folder / log_name
    with open(log_path, "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{arguments[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text(errors="replace")


def ngspice(folder, name, title, includes, parameters=""):
    """Compose a deck from the header, the cells and the project's files, and run it."""
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [parameters] if parameters else []
    lines += [f'.include "{path}"' for path in includes]
    lines.append(".end")
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    log(f"ngspice {deck.name}")
    text = command(["ngspice", "-b", deck.name], folder, f"{name}.log")
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|doAnalyses|singular|timestep too small", line, re.IGNORECASE):
            raise MeasurementError(f"{name}: {line.strip()}")


def block_parameters(folder, vdda, playback):
    bench = ROOT / "bench"
    column = [ROOT / "spice/tomlux_column.spice", bench / "column_fixture.spice"]

    ngspice(folder, "model_ctia", "Tomlux model: CTIA block runs", column + [bench / "model_ctia.spice"])
    frequency, ac = read_complex(folder / "model_ctia_ac.txt", ["col", "pd"])
    cfb, cp = island_capacitances(frequency, ac["col"], ac["pd"])
    shift, dc = read_waves(folder / "model_ctia_dc.txt", ["col", "pd"])
    parameters = ctia_static(shift, dc["col"], dc["pd"], cfb, cp, vdda)
    vstar = read_printed(folder / "model_ctia_op.txt", ["vstar_v"])["vstar_v"]

    ngspice(folder, "model_dds", "Tomlux model: DDS block runs", [bench / "row_controls.spice", bench / "model_dds.spice"],
            f".param vstar={vstar:.6f} reset_level={vstar:.6f}")
    parameters["LEAKAGE_A"] = read_printed(folder / "model_dds_op.txt", ["leakage_a"])["leakage_a"]
    _, column_drive = read_complex(folder / "model_dds_column_ac.txt", ["x", "y", "out"])
    _, out_drive = read_complex(folder / "model_dds_out_ac.txt", ["x", "y", "out"])
    ratio, cx = dds_capacitances(column_drive, out_drive)
    time, waves = read_waves(folder / "model_dds_waves.txt", ["level", "col", "out", "vref", "x"])
    reads, trip, vref = dds_reads(time, waves)
    parameters.update(dds_static(reads, trip, vref, ratio, cx))

    ngspice(folder, "model_reads", "Tomlux model: two short reads", [playback] + column + [bench / "model_reads.spice"])
    reads = read_printed(folder / "model_reads.txt", ["reset_v", "signal_col_v", "reset_col_v", "out_v", "vref_v", "lit_col_v"])
    parameters = read_parameters(parameters, reads, vdda)
    bad = equations.check_finite(parameters)
    if bad:
        raise MeasurementError(f"parameters not finite: {', '.join(bad)}")
    return parameters


def record_sequencer(folder):
    """The sequencer's row-0 controls with a one-row frame and no landing shares, as a d_source file."""
    vvp = folder / "model_sequencer.vvp"
    vector = folder / "model_sequencer.vec"
    command(["iverilog", "-g2012", "-Psequencer_playback.ROWS=1", "-Psequencer_playback.FRAME_CYCLES=100",
             "-Psequencer_playback.LAND_SHARES=0",
             f"-Psequencer_playback.STOP_NS={SEQUENCER_STOP_NS}", "-o", str(vvp),
             str(ROOT / "rtl/sequencer.sv"), str(ROOT / "bench/sequencer_playback.sv")], folder, "model_sequencer.log")
    command(["vvp", "-n", str(vvp), f"+out={vector}"], folder, "model_sequencer_run.log")
    if not vector.is_file() or vector.stat().st_size == 0:
        raise MeasurementError(f"the sequencer wrote no {vector}")
    playback = folder / "model_playback.spice"
    playback.write_text(f'* sequencer playback\n.model playback d_source input_file="{vector}"\n'
                        f'.include "{ROOT / "bench/sequencer_controls.spice"}"\n')
    return playback


def model_reads(folder, parameters, vdda):
    (folder / "model_defparams.sv").write_text(defparams(parameters, "photo_response_tb.column"))
    vvp = folder / "model_photo_response.vvp"
    command(["iverilog", "-g2012", "-s", "photo_response_tb", "-s", "model_parameters",
             f"-Pphoto_response_tb.VDDA_V={vdda}", "-o", str(vvp), str(ROOT / "rtl/sequencer.sv"),
             str(ROOT / "model/tomlux_column.sv"), str(ROOT / "model/photo_response_tb.sv"),
             str(folder / "model_defparams.sv")], folder, "model_iverilog.log")
    text = command(["vvp", "-n", str(vvp)], folder, "model_photo_response.log")
    return read_model_reads(text)


def main(arguments):
    if arguments:
        raise MeasurementError("usage: model.py (in a sign-off run, with SIGNOFF_DIR and the rest set)")
    folder, vdda = environment()
    (folder / ".spiceinit").write_text(DECK_INIT)
    playback = record_sequencer(folder)
    parameters = block_parameters(folder, vdda, playback)

    bench = ROOT / "bench"
    ngspice(folder, "model_sweep", "Tomlux model: transistor photo-response",
            [playback, ROOT / "spice/tomlux_column.spice", bench / "column_fixture.spice", bench / "model_sweep.spice"])
    time, waves = read_waves(folder / "model_sweep_waves.txt", ["photo", "out", "col"])
    charges, transistor = sweep_reads(time, waves["photo"], waves["out"])

    model_charges, model = model_reads(folder, parameters, vdda)
    if not np.allclose(model_charges, charges, rtol=1e-6, atol=0):
        raise MeasurementError("the model bench read other charges than the transistor sweep")
    signal_fc = 1e15 * (charges - DARK_CHARGE_C)
    with open(folder / "model_sweep.txt", "w") as handle:
        handle.write("# charge_fc out_transistor_v out_model_v\n")
        for row in zip(signal_fc, transistor, model):
            handle.write("{:.4f} {:.6f} {:.6f}\n".format(*row))
            log("{:5.2f} fC: transistors {:.4f} V, model {:.4f} V".format(*row))
    with open(folder / "model_parameters.txt", "w") as handle:
        for name, value in sorted(parameters.items()):
            handle.write(f"{name} = {value:.9e}\n")

    figures = {"error_pct_fs": agreement(transistor, model)}
    figures.update({printed: parameters[name] * scale for printed, name, scale in PRINTED})
    report(figures)


if __name__ == "__main__":
    run(main)
