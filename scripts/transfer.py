"""Conversion gain and integral nonlinearity from a list of reads."""

import sys

import numpy as np

from waveform import MeasurementError, read_wrdata, report, run, value_at

ELECTRON = 1.602176634e-19
RANGE_V = 0.4
CYCLE = 50e-9
TRANSFER_CYCLE = 2
SELECT_OFF_CYCLE = 86
SAMPLE_CYCLE = 90


def rising_edges(time, values, level):
    """Times of every rising crossing of a level."""
    above = values > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]) for i in edges]


def reads_from_waves(time, wake, photo, out, vdd):
    """Charge delivered before each read and the held output of that read.

    Each read after the first takes the photocurrent (in pA) integrated from the
    previous row's deselect to this row's charge transfer, and OUT at cycle 90.
    """
    starts = rising_edges(time, wake, vdd / 2)
    if len(starts) < 4:
        raise MeasurementError(f"{len(starts)} rows found, at least four are needed")
    charges, outputs = [], []
    for previous, start in zip(starts, starts[1:]):
        begin = previous + SELECT_OFF_CYCLE * CYCLE
        end = start + TRANSFER_CYCLE * CYCLE
        window = (time >= begin) & (time <= end)
        charges.append(1e-12 * np.trapezoid(photo[window], time[window]))
        outputs.append(value_at(time, out, start + SAMPLE_CYCLE * CYCLE))
    return np.array(charges), np.array(outputs)


def transfer(charge, output):
    """Best-fit slope in uV per electron and INL in percent of 400 mV.

    The line is fitted over the first 400 mV of photo-response: every read up
    to and including the first whose response above the first read reaches
    400 mV. Reads beyond it, where the top of the range compresses, are left
    out.
    """
    if len(charge) < 3:
        raise MeasurementError("at least three reads are needed")
    if np.any(np.diff(charge) <= 0):
        raise MeasurementError("charges must rise from read to read")
    response = output - output[0]
    reached = np.nonzero(response >= RANGE_V)[0]
    if reached.size == 0:
        raise MeasurementError(f"reads span {1e3 * response.max():.1f} mV, less than 400 mV")
    used = reached[0] + 1
    if used < 3:
        raise MeasurementError("fewer than three reads fall within the first 400 mV")
    electrons = charge[:used] / ELECTRON
    slope, offset = np.polyfit(electrons, output[:used], 1)
    deviation = output[:used] - (slope * electrons + offset)
    return {
        "gain_uv_per_e": slope * 1e6,
        "inl_pct": 100 * np.max(np.abs(deviation)) / RANGE_V,
        "fitted_reads": used,
    }


def main(arguments):
    if len(arguments) != 2:
        raise MeasurementError("usage: transfer.py WRDATA VDD (wrdata of wake, photo, out)")
    time, waves = read_wrdata(arguments[0], ["wake", "photo", "out"])
    charge, output = reads_from_waves(time, waves["wake"], waves["photo"], waves["out"], float(arguments[1]))
    print(f"transfer: {len(charge)} reads from {arguments[0]}", file=sys.stderr)
    for value, held in zip(charge, output):
        print(f"transfer: {1e15 * value:8.3f} fC -> {held:.4f} V", file=sys.stderr)
    report(transfer(charge, output))


if __name__ == "__main__":
    run(main)
