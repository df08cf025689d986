"""Datasheet plots from a sign-off run."""

import argparse
import contextlib
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import readout  # noqa: E402
import transfer  # noqa: E402
from loop import loop_from_gain, loop_from_integrator, phase_margin, read_ac  # noqa: E402
from noise import TERMS  # noqa: E402
from waveform import MeasurementError, read_table, read_wrdata, run  # noqa: E402
from wake import WRDATA_SIGNALS  # noqa: E402

CORNER_VDD = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}
CORNER_COLOR = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
CORNER_LIST = "tt, ss_cold and ff_hot"
NOISE_TEMP = 70
WAKE_TEMP = 70
OFFSET_SAMPLES = 30
MODEL_COLUMNS = ["charge_fc", "out_transistor_v", "out_model_v"]
NOISE_LABELS = {"reset_e": "reset", "chain_white_e": "chain\nwhite", "chain_flicker_e": "chain\nflicker",
                "hold_e": "hold", "filter_e": "filter", "read_noise_e": "total"}
FIGURE_SIZE = (5, 3.4)
FIGURE_DPI = 100


@contextlib.contextmanager
def reading(path):
    """Name the file in any measurement error raised while it is used."""
    try:
        yield
    except MeasurementError as error:
        if str(path) in str(error):
            raise
        raise MeasurementError(f"{path}: {error}") from error


def data_file(runs, bench, point, name):
    """One file that a bench left at one corner point, which must exist."""
    path = runs / bench / point / name
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    return path


def read_figure(folder, name):
    """A figure printed as 'name = value' in a run's logs, the last one if printed twice."""
    logs = [folder / log for log in ("run.log", "command.log", "post.log") if (folder / log).is_file()]
    if not logs:
        raise MeasurementError(f"no run.log, command.log or post.log in {folder}")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = None
    for log in logs:
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {log}: {error.strerror}") from error
        matches = pattern.findall(text)
        if matches:
            found = (log, matches[-1])
    if found is None:
        raise MeasurementError(f"{name} is printed in none of {', '.join(str(log) for log in logs)}")
    log, word = found
    try:
        value = float(word)
    except ValueError as error:
        raise MeasurementError(f"{log}: {name} = {word} is not a number") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{log}: {name} = {word} is not finite")
    return value


def new_figure(rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, sharex=rows > 1,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def save(figure, out, name):
    path = out / name
    figure.tight_layout(pad=0.4)
    figure.savefig(path)
    plt.close(figure)
    print(f"plot: wrote {path}")


def photo_response(runs, corner):
    """Transfer reads, readout reads and the best-fit line of one corner, charges in fC."""
    path = data_file(runs, "transfer", corner, "transfer_waves.txt")
    with reading(path):
        time, waves = read_wrdata(path, ["wake", "photo", "out"])
        charge, output = transfer.reads_from_waves(time, waves["wake"], waves["photo"], waves["out"],
                                                   CORNER_VDD[corner])
        figures = transfer.transfer(charge, output)

    # Refit the line over the same reads to get its offset and residuals
    used = figures["fitted_reads"]
    electrons = charge[:used] / transfer.ELECTRON
    slope, offset = np.polyfit(electrons, output[:used], 1)
    residual = output[:used] - (slope * electrons + offset)
    inl = 100 * np.max(np.abs(residual)) / transfer.RANGE_V
    if not np.isclose(inl, figures["inl_pct"], rtol=1e-6):
        raise MeasurementError(f"{path}: refitted INL {inl:.4f} % differs from {figures['inl_pct']:.4f} %")

    path = data_file(runs, "readout", corner, "readout_reads.txt")
    with reading(path):
        reads = readout.read_reads(path)
        unclipped, _ = readout.unclipped_charge(readout.CHARGES_FC, reads)

    return {
        "charge_fc": 1e15 * charge,
        "out_v": output,
        "readout_v": reads,
        "slope_v_per_fc": slope * 1e-15 / transfer.ELECTRON,
        "offset_v": offset,
        "residual_v": residual,
        "inl_pct": figures["inl_pct"],
        "unclipped_fc": unclipped,
    }


def plot_transfer(responses, out):
    figure, axes = new_figure()
    top = readout.CHARGES_FC[-1]
    for corner, response in responses.items():
        color = CORNER_COLOR[corner]
        axes.plot(response["charge_fc"], response["out_v"], "o", color=color, markersize=3.5,
                  label=f"{corner}, unclipped to {response['unclipped_fc']:.2f} fC")
        axes.plot(readout.CHARGES_FC, response["readout_v"], "s", color=color, markersize=5, markerfacecolor="none")
        line = np.array([0, top])
        axes.plot(line, response["offset_v"] + response["slope_v_per_fc"] * line, "--", color=color, linewidth=0.8)
        axes.axvline(response["unclipped_fc"], color=color, linestyle=":", linewidth=1.2)

    axes.set_xlim(-0.2, top + 0.2)
    axes.set_ylim(0.2, 1.8)
    axes.set_xlabel("photo-charge (fC)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"Photo-response, {CORNER_LIST}, extracted core", fontsize=10)
    axes.grid(alpha=0.3)

    # Explain the marker styles in a second legend
    first = axes.legend(fontsize=7, loc="upper left")
    axes.add_artist(first)
    keys = [axes.plot([], [], "o", color="gray", markersize=3.5)[0],
            axes.plot([], [], "s", color="gray", markersize=5, markerfacecolor="none")[0],
            axes.plot([], [], "--", color="gray", linewidth=0.8)[0],
            axes.plot([], [], ":", color="gray", linewidth=1.2)[0]]
    axes.legend(keys, ["transfer reads", "readout reads", "best-fit line", "end of unclipped range"],
                fontsize=7, loc="lower right")
    save(figure, out, "transfer.png")


def plot_inl(responses, out):
    figure, axes = new_figure()
    for corner, response in responses.items():
        used = len(response["residual_v"])
        axes.plot(response["charge_fc"][:used], 100 * response["residual_v"] / transfer.RANGE_V, "o-",
                  color=CORNER_COLOR[corner], markersize=3.5, label=f"{corner}, INL {response['inl_pct']:.2f} %")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("photo-charge (fC)")
    axes.set_ylabel("OUT minus best-fit line (% of 400 mV)", fontsize=9)
    axes.set_title(f"INL over the first 400 mV, {CORNER_LIST},\nextracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "inl.png")


def read_model_sweep(path):
    """Charge in fC and the transistor and model OUT, under a header naming the columns."""
    try:
        with open(path) as handle:
            header = handle.readline()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    names = header.lstrip("#").split()
    if not header.startswith("#") or names != MODEL_COLUMNS:
        raise MeasurementError(f"{path}: header '{header.strip()}' is not '# {' '.join(MODEL_COLUMNS)}'")
    table = read_table(path, len(MODEL_COLUMNS))
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: charges must rise over at least two rows")
    return table[:, 0], table[:, 1], table[:, 2]


def plot_model(runs, out):
    figure, (upper, lower) = new_figure(2, [2, 1])
    for corner in CORNER_VDD:
        path = data_file(runs, "model", corner, "model_sweep.txt")
        charge, transistors, model = read_model_sweep(path)
        error = read_figure(path.parent, "error_pct_fs")
        color = CORNER_COLOR[corner]
        upper.plot(charge, transistors, "o", color=color, markersize=3.5, markerfacecolor="none")
        upper.plot(charge, model, "-", color=color, linewidth=1, label=f"{corner}, {error:.2f} % of full scale")
        lower.plot(charge, 1e3 * (model - transistors), "o-", color=color, markersize=2.5, linewidth=0.8)
    lower.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("OUT (V)")
    upper.set_title(f"Real-number model against transistors,\n{CORNER_LIST}, extracted core", fontsize=10)
    upper.grid(alpha=0.3)
    handles, labels = upper.get_legend_handles_labels()
    handles.append(upper.plot([], [], "o", color="gray", markersize=3.5, markerfacecolor="none")[0])
    labels.append("transistors (markers)")
    upper.legend(handles, labels, fontsize=7)
    lower.set_xlabel("photo-charge (fC)")
    lower.set_ylabel("model minus\ntransistors (mV)", fontsize=8)
    lower.grid(alpha=0.3)
    save(figure, out, "model.png")


def plot_noise(runs, out):
    point = f"_temp_{NOISE_TEMP}"
    terms = TERMS + ["read_noise_e"]
    values = {}
    for corner in CORNER_VDD:
        folder = runs / "noise" / f"{corner}{point}"
        if not folder.is_dir():
            raise MeasurementError(f"no {folder}")
        values[corner] = [read_figure(folder, term) for term in terms]

    # Check the total against the terms before drawing them
    for corner, numbers in values.items():
        total = np.sqrt(np.sum(np.square(numbers[:-1])))
        if not np.isclose(total, numbers[-1], rtol=2e-3):
            raise MeasurementError(f"noise at {corner}: terms add to {total:.2f} e-, the total is {numbers[-1]:.2f} e-")

    figure, axes = new_figure()
    width = 0.8 / len(values)
    positions = np.arange(len(terms))
    for index, (corner, numbers) in enumerate(values.items()):
        bars = axes.bar(positions + (index - (len(values) - 1) / 2) * width, numbers, width,
                        color=CORNER_COLOR[corner], label=f"{corner}, total {numbers[-1]:.1f} e-")
        axes.bar_label(bars, labels=[f"{number:.0f}" for number in numbers], fontsize=6, padding=1)
    axes.set_xticks(positions, [NOISE_LABELS[term] for term in terms], fontsize=8)
    axes.set_ylabel("e- rms at the photodiode")
    axes.set_title(f"Read-noise estimate, .noise plus kT/C, {NOISE_TEMP} C,\n{CORNER_LIST}, extracted core", fontsize=10)
    axes.set_ylim(0, 1.15 * max(max(numbers) for numbers in values.values()))
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out, "noise.png")


def plot_wake(runs, out):
    figure, axes = new_figure()
    for corner, vdd in CORNER_VDD.items():
        path = data_file(runs, "wake", f"{corner}_temp_{WAKE_TEMP}", "wake_row.txt")
        with reading(path):
            time, waves = read_wrdata(path, WRDATA_SIGNALS)
        rising = np.nonzero(waves["wake"] > vdd / 2)[0]
        if rising.size == 0:
            raise MeasurementError(f"{path}: WAKE never rises")
        start = time[rising[0]]
        color = CORNER_COLOR[corner]
        axes.plot(1e6 * (time - start), waves["col"], "-", color=color, linewidth=1, label=f"{corner} COL")
        axes.plot(1e6 * (time - start), waves["out"], "--", color=color, linewidth=1, label=f"{corner} OUT")

        # Draw WAKE once, since the corners differ only in its level
        if corner == "tt":
            axes.plot(1e6 * (time - start), waves["wake"], "-", color="gray", linewidth=0.8)
            axes.annotate("WAKE (tt)", (2.0, waves["wake"].max()), xytext=(0, 2), textcoords="offset points",
                          fontsize=7, color="gray")
    axes.set_xlabel("time from WAKE (us)")
    axes.set_ylabel("V")
    axes.set_title(f"A 400 mV read from power-down, {WAKE_TEMP} C,\n{CORNER_LIST}, extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center", bbox_to_anchor=(0.44, 0.6))
    save(figure, out, "wake.png")


def offset_samples(runs, corner):
    """dds_offset_mv of every sample at one corner, which must be samples 1 to OFFSET_SAMPLES."""
    folders = {}
    for folder in (runs / "offset").glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    missing = sorted(set(range(1, OFFSET_SAMPLES + 1)) - set(folders))
    if missing:
        raise MeasurementError(f"no {runs / 'offset' / f'{corner}_sample_{missing[0]}'} "
                               f"({len(missing)} of {OFFSET_SAMPLES} samples missing at {corner})")
    return np.array([read_figure(folders[number], "dds_offset_mv") for number in range(1, OFFSET_SAMPLES + 1)])


def plot_offset(runs, out):
    figure, axes = new_figure()
    spreads = {corner: offset_samples(runs, corner) for corner in CORNER_VDD}
    deviations = {corner: values - values.mean() for corner, values in spreads.items()}

    # Share the bins, so that the corners' bars stand side by side
    reach = max(np.max(np.abs(values)) for values in deviations.values())
    edges = np.linspace(-reach, reach, 13)
    labels = [f"{corner}, sigma {np.std(spreads[corner], ddof=1):.2f} mV (mean {spreads[corner].mean():.1f} mV)"
              for corner in deviations]
    axes.hist(list(deviations.values()), bins=edges, color=[CORNER_COLOR[corner] for corner in deviations],
              label=labels)
    axes.set_xlabel("OUT minus the corner's mean (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Dark OUT over {OFFSET_SAMPLES} mismatch samples, {CORNER_LIST},\nextracted core", fontsize=10)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.35)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out, "offset.png")


def loop_gains(runs, corner):
    """Loop gain of the CTIA at both ends of the swing and of the DDS in hold, with margins."""
    loops = {}
    for name in ("bottom", "top"):
        path = data_file(runs, "loop", corner, f"ctia_{name}.txt")
        with reading(path):
            frequency, response = read_ac(path)
            gain = loop_from_integrator(frequency, response)
            loops[f"CTIA {name}"] = (frequency, gain, *phase_margin(frequency, gain))
    path = data_file(runs, "loop", corner, "dds_hold.txt")
    with reading(path):
        frequency, response = read_ac(path)
        gain = loop_from_gain(response)
        loops["DDS hold"] = (frequency, gain, *phase_margin(frequency, gain))
    return loops


def plot_loops(runs, out):
    gains = {corner: loop_gains(runs, corner) for corner in CORNER_VDD}

    # Draw the CTIA and the DDS apart, so that each stays readable at three corners
    plots = [("loop_ctia.png", "CTIA loop gain at readout, bottom and top of the swing",
              [("CTIA bottom", "-", " bottom"), ("CTIA top", "--", " top")]),
             ("loop_dds.png", "DDS loop gain in hold", [("DDS hold", "-", "")])]
    for name, title, curves in plots:
        figure, (magnitude, phase) = new_figure(2, [1, 1])
        for loop, style, where in curves:
            for corner, loops in gains.items():
                frequency, gain, margin, unity = loops[loop]
                color = CORNER_COLOR[corner]

                # Unwrap the phase as the margin does, from near 0 at low frequency
                phase_deg = np.degrees(np.unwrap(np.angle(gain[1:])))
                if phase_deg[0] > 90:
                    phase_deg -= 360

                label = f"{corner}{where}, {margin:.1f} deg"
                magnitude.loglog(frequency[1:], np.abs(gain[1:]), style, color=color, linewidth=1, label=label)
                phase.semilogx(frequency[1:], phase_deg, style, color=color, linewidth=1)
                phase.plot(unity, margin - 180, "o", color=color, markersize=3.5)
        magnitude.axhline(1, color="black", linewidth=0.6)
        phase.axhline(-180, color="black", linewidth=0.6)
        magnitude.set_ylabel("|T|")
        phase.set_ylabel("phase of T (deg)")
        phase.set_xlabel("frequency (Hz)")
        phase.set_ylim(-210, 0)
        phase.set_yticks([-180, -135, -90, -45, 0])
        magnitude.set_title(f"{title},\n{CORNER_LIST}, extracted core", fontsize=10)
        for axes in (magnitude, phase):
            axes.grid(alpha=0.3, which="both")
        magnitude.set_ylim(top=1e7)
        magnitude.legend(fontsize=6.5, loc="upper right", ncol=len(curves))
        save(figure, out, name)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py", description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("runs", type=pathlib.Path, help="spec folder of a signoff run or sim (build/signoff/NAME/spec)")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNGs")
    parser.add_argument("--model", type=pathlib.Path, help="spec folder holding the model bench, if not RUNS")
    parser.add_argument("--no-model", action="store_true", help="leave the model plot out")
    options = parser.parse_args(arguments)
    if not options.runs.is_dir():
        raise MeasurementError(f"no {options.runs}")
    model_runs = options.model or options.runs
    if not options.no_model and not (model_runs / "model").is_dir():
        raise MeasurementError(f"no model bench in {model_runs}: name a spec folder that holds one with --model, "
                               "or leave the plot out with --no-model")
    options.out.mkdir(parents=True, exist_ok=True)

    responses = {corner: photo_response(options.runs, corner) for corner in CORNER_VDD}
    plot_transfer(responses, options.out)
    plot_inl(responses, options.out)
    if options.no_model:
        print("plot: model.png left out (--no-model)", file=sys.stderr)
    else:
        plot_model(model_runs, options.out)
    plot_noise(options.runs, options.out)
    plot_wake(options.runs, options.out)
    plot_offset(options.runs, options.out)
    plot_loops(options.runs, options.out)


if __name__ == "__main__":
    run(main)
