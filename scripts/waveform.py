"""Waveform and table readers shared by the Tomlux measurements."""

import math
import sys

import numpy as np


class MeasurementError(Exception):
    """Input that a measurement cannot use."""


def read_table(path, columns):
    """Read a whitespace table of floats with a known number of columns."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasurementError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}, data line {number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}, data line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}, data line {number}: value is not finite")
        rows.append(values)
    return np.array(rows)


def read_wrdata(path, signals):
    """Read an ngspice wrdata file of one sweep with several signals.

    wrdata repeats the scale before each signal, so the file has two columns per
    signal. Returns the scale and a dict of the signals by name.
    """
    table = read_table(path, 2 * len(signals))
    scale = table[:, 0]
    for index in range(1, len(signals)):
        if not np.allclose(table[:, 2 * index], scale):
            raise MeasurementError(f"{path}: scale columns disagree")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: scale is not monotonic")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(signals)}


def crossing(time, values, level, rising=True, after=None):
    """First time a waveform crosses a level in one direction, linearly interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = values[start:] > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:g}")
    index = start + edges[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    """Waveform value at a time, linearly interpolated."""
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:g} is outside the waveform")
    return float(np.interp(when, time, values))


def report(figures):
    """Print figures as 'name = value' lines for the sign-off."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a measurement and turn its errors into a message and a non-zero exit."""
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
