"""Unclipped range from the readout bench's five reads."""

import re
import sys

import numpy as np

from waveform import MeasurementError, report, run

CHARGES_FC = np.array([0.5, 2.0, 3.5, 5.0, 6.5])
LINE_READS = 2
DEPARTURE = 0.02


def read_reads(path):
    """The held OUT of each read, from lines 'out_K = VALUE'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*out_(\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            if line.strip():
                raise MeasurementError(f"{path}: unparsed line '{line}'")
            continue
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: bad value in '{line}'") from error
    if sorted(values) != list(range(1, len(CHARGES_FC) + 1)):
        raise MeasurementError(f"{path}: expected out_1 to out_{len(CHARGES_FC)}, found {sorted(values)}")
    return np.array([values[k] for k in sorted(values)])


def unclipped_charge(charges_fc, outputs):
    """Charge in fC at which the response falls 2 % below the line of the first reads.

    The line runs through the first two reads. The departure is interpolated
    between the reads that bracket 2 %; a response that never departs by 2 %
    gives the top charge read.
    """
    slope = (outputs[LINE_READS - 1] - outputs[0]) / (charges_fc[LINE_READS - 1] - charges_fc[0])
    if slope <= 0:
        raise MeasurementError("the response does not rise between the first two reads")
    signal = charges_fc - charges_fc[0]
    response = outputs - outputs[0]
    departure = np.zeros_like(charges_fc)
    departure[1:] = 1 - response[1:] / (slope * signal[1:])
    beyond = np.nonzero(departure[LINE_READS:] >= DEPARTURE)[0]
    if beyond.size == 0:
        return float(charges_fc[-1]), departure
    index = LINE_READS + beyond[0]
    low, high = departure[index - 1], departure[index]
    weight = (DEPARTURE - low) / (high - low)
    return float(charges_fc[index - 1] + weight * (charges_fc[index] - charges_fc[index - 1])), departure


def main(arguments):
    if len(arguments) != 1:
        raise MeasurementError("usage: readout.py READS")
    outputs = read_reads(arguments[0])
    charge, departure = unclipped_charge(CHARGES_FC, outputs)
    for value, held, off in zip(CHARGES_FC, outputs, departure):
        print(f"readout: {value:.1f} fC -> {held:.4f} V, {100 * off:.2f} % below the line", file=sys.stderr)
    report({"unclipped_fc": charge})


if __name__ == "__main__":
    run(main)
