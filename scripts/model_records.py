"""Long records of the Tomlux column model: linearity and a whole frame."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_equations as equations
from model import defparams
from waveform import MeasurementError, run

ROOT = Path(__file__).resolve().parent.parent
ELECTRON = 1.602176634e-19
FRAME_S = 1e-3
CYCLE_S = 50e-9
# A pixel integrates from its release (cycle 26) to the signal sample (cycle 20
# a frame later), and the reset sample (cycle 84) holds what it has collected
# since the release.
INTEGRATION_S = FRAME_S - 6 * CYCLE_S
RESET_SAMPLE_S = 58 * CYCLE_S
RANGE_V = 0.4
DEPARTURE = 0.02
DARK_A = 0.5e-12
TOP_A = 6e-12
STEPS = 100
FRAMES = 3
FRAME_TOLERANCE_V = 0.5e-3


def log(message):
    print(message, flush=True)


def read_parameters(folder):
    """Model parameters from a model bench run folder, as 'NAME = value' lines."""
    path = Path(folder) / "model_parameters.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    parameters = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: unparsed line '{line}'")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: bad value in '{line}'") from error
    needed = ["CFB_F", "CH_RATIO", "VREF_V", "LEAKAGE_A", "PEDESTAL_C"]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    bad = equations.check_finite(parameters)
    if bad:
        raise MeasurementError(f"{path}: not finite: {', '.join(bad)}")
    return parameters


def simulate(bench, parameters, vdda, folder):
    """Run a model bench with the sequencer RTL and return its read lines."""
    folder.mkdir(parents=True, exist_ok=True)
    top = bench.replace(".sv", "")
    (folder / "model_defparams.sv").write_text(defparams(parameters, f"{top}.column"))
    vvp = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-s", "model_parameters", f"-P{top}.VDDA_V={vdda}",
                               "-o", str(vvp), str(ROOT / "rtl/sequencer.sv"), str(ROOT / "model/tomlux_column.sv"),
                               str(ROOT / "model" / bench), str(folder / "model_defparams.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited with {result.returncode}, see {folder / (top + '.log')}")
    return [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("read ")]


def linearity(charges, outputs):
    """Gain, INL over the first 400 mV and the unclipped range of a response.

    The line is fitted over the reads up to the first whose response above the
    first read reaches 400 mV. The unclipped range is the charge at which the
    response falls 2 % below that line, interpolated between reads.
    """
    response = outputs - outputs[0]
    reached = np.nonzero(response >= RANGE_V)[0]
    if reached.size == 0:
        raise MeasurementError(f"the response spans {1e3 * response.max():.1f} mV, less than 400 mV")
    used = reached[0] + 1
    slope, offset = np.polyfit(charges[:used], outputs[:used], 1)
    if slope <= 0:
        raise MeasurementError("the response does not rise")
    deviation = outputs - (slope * charges + offset)
    signal = slope * (charges - charges[0])
    with np.errstate(divide="ignore", invalid="ignore"):
        departure = np.where(signal > 0, -(deviation - deviation[0]) / signal, 0.0)
    beyond = np.nonzero((departure >= DEPARTURE) & (np.arange(charges.size) >= used))[0]
    if beyond.size == 0:
        unclipped = charges[-1]
    else:
        index = beyond[0]
        weight = (DEPARTURE - departure[index - 1]) / (departure[index] - departure[index - 1])
        unclipped = charges[index - 1] + weight * (charges[index] - charges[index - 1])
    return {
        "gain_uv_per_e": slope * ELECTRON * 1e6,
        "inl_pct": 100 * np.max(np.abs(deviation[:used])) / RANGE_V,
        "fitted_reads": int(used),
        "unclipped_fc": unclipped * 1e15,
        "full_scale_mv": 1e3 * (outputs[-1] - outputs[0]),
    }


def record_linearity(parameters, vdda, folder):
    lines = simulate("linearity_tb.sv", parameters, vdda, folder)
    if len(lines) != STEPS + 1:
        raise MeasurementError(f"the linearity bench printed {len(lines)} reads, expected {STEPS + 1}")
    currents = np.array([float(fields[1]) for fields in lines])
    outputs = np.array([float(fields[2]) for fields in lines])
    drawn = currents + DARK_A + parameters["LEAKAGE_A"]
    charges = drawn * INTEGRATION_S
    expected = equations.read_out(parameters, charges, vdda, drawn * RESET_SAMPLE_S)
    worst = np.max(np.abs(outputs - expected))
    with open(folder / "linearity.txt", "w") as handle:
        handle.write("# photo_pa out_v expected_v\n")
        for row in zip(1e12 * currents, outputs, expected):
            handle.write("{:.3f} {:.6f} {:.6f}\n".format(*row))
    figures = linearity(charges - charges[0], outputs)
    log(f"linearity: {STEPS + 1} reads, 0 to {1e12 * TOP_A:.0f} pA over a 1 ms frame, written to {folder / 'linearity.txt'}")
    log(f"linearity: gain {figures['gain_uv_per_e']:.2f} uV/e-, INL {figures['inl_pct']:.3f} % of 400 mV "
        f"over the first {figures['fitted_reads']} reads")
    log(f"linearity: unclipped to {figures['unclipped_fc']:.3f} fC of signal, full scale {figures['full_scale_mv']:.1f} mV")
    log(f"linearity: largest difference from the static equations {1e3 * worst:.3f} mV")
    if worst > FRAME_TOLERANCE_V:
        raise MeasurementError(f"the model's reads leave its static equations by {1e3 * worst:.3f} mV")


def record_frame(parameters, vdda, folder):
    lines = simulate("frame_tb.sv", parameters, vdda, folder)
    reads = [(int(frame), int(row), float(current), float(out)) for frame, row, current, out in lines]
    valid = [read for read in reads if read[0] >= 2]
    if len(valid) != 32 * (FRAMES - 1):
        raise MeasurementError(f"the frame bench printed {len(valid)} valid reads, expected {32 * (FRAMES - 1)}")
    failures = 0
    log(f"frame: {FRAMES} frames of 32 rows, frame 1 releases every pixel and is not checked")
    log("frame: frame row  photo_pA  charge_fC  out_V     expected_V  diff_mV")
    for index, (frame, row, current, out) in enumerate(valid):
        drawn = current + parameters["LEAKAGE_A"]
        charge = drawn * INTEGRATION_S
        expected = float(equations.read_out(parameters, charge, vdda, drawn * RESET_SAMPLE_S))
        difference = out - expected
        wrong = abs(difference) > FRAME_TOLERANCE_V or row != index % 32
        failures += wrong
        log(f"frame: {frame:5d} {row:3d} {1e12 * current:9.3f} {1e15 * charge:9.4f}  {out:.5f}  {expected:.5f}  "
            f"{1e3 * difference:8.3f}{'  FAIL' if wrong else ''}")
    log(f"frame: {failures} of {len(valid)} reads off their expected value by more than {1e3 * FRAME_TOLERANCE_V} mV or on the wrong row")
    if failures:
        raise MeasurementError(f"{failures} frame reads failed")


def main(arguments):
    parser = argparse.ArgumentParser(description="Long records of the column model")
    parser.add_argument("record", choices=["linearity", "frame"])
    parser.add_argument("parameters", help="model bench run folder holding model_parameters.txt")
    parser.add_argument("output", help="folder for the record's files")
    parser.add_argument("--vdda", type=float, default=1.8)
    options = parser.parse_args(arguments)
    parameters = read_parameters(options.parameters)
    log(f"{options.record}: model parameters from {Path(options.parameters) / 'model_parameters.txt'}, VDDA {options.vdda} V")
    record = record_linearity if options.record == "linearity" else record_frame
    record(parameters, options.vdda, Path(options.output))


if __name__ == "__main__":
    run(main)
