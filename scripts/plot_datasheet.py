"""Datasheet plots from the transfer and wake runs of a sign-off.

Usage: plot_datasheet.py RUNS OUTDIR, where RUNS is the spec folder of a
signoff run or sim (build/signoff/NAME/spec). Writes transfer.png and wake.png.
"""

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import transfer  # noqa: E402
from waveform import MeasurementError, read_wrdata, run  # noqa: E402
from wake import WRDATA_SIGNALS  # noqa: E402

CORNER_VDD = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def find(runs, bench, corner, name):
    """The one data file of a bench at a corner (first temperature if several)."""
    matches = sorted((runs / bench).glob(f"{corner}*/{name}"))
    if not matches:
        raise MeasurementError(f"no {name} for {bench} at {corner} under {runs}")
    return matches[0]


def plot_transfer(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, vdd in CORNER_VDD.items():
        time, waves = read_wrdata(find(runs, "transfer", corner, "transfer_waves.txt"), ["wake", "photo", "out"])
        charge, output = transfer.reads_from_waves(time, waves["wake"], waves["photo"], waves["out"], vdd)
        electrons = charge / transfer.ELECTRON
        axes.plot(electrons, 1e3 * (output - output[0]), "o-", markersize=3, label=corner)
    axes.set_xlabel("photo-charge (e-)")
    axes.set_ylabel("OUT above the dark read (mV)")
    axes.set_title("Transfer, extracted core, eleven charges")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "transfer.png")
    print(f"plot: wrote {out / 'transfer.png'}")


def plot_wake(runs, out):
    time, waves = read_wrdata(find(runs, "wake", "tt", "wake_row.txt"), WRDATA_SIGNALS)
    start = time[np.argmax(waves["wake"] > 0.9)]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for name, label in [("col", "column line"), ("out", "OUT"), ("wake", "WAKE"), ("vbp_m", "VBP master")]:
        axes.plot(1e6 * (time - start), waves[name], label=label)
    axes.set_xlabel("time from WAKE (us)")
    axes.set_ylabel("V")
    axes.set_title("A 400 mV read from power-down, tt, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "wake.png")
    print(f"plot: wrote {out / 'wake.png'}")


def main(arguments):
    if len(arguments) != 2:
        raise MeasurementError("usage: plot_datasheet.py RUNS OUTDIR")
    runs, out = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(runs, out)
    plot_wake(runs, out)


if __name__ == "__main__":
    run(main)
