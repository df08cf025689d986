"""Settling from power-down and row time from one row's waveforms."""

import sys

import numpy as np

from waveform import MeasurementError, crossing, read_wrdata, report, run, value_at

SETTLE_BAND = 2e-3
PARK_BAND = 50e-3
SIGNALS = ["wake", "shs", "hold", "col", "out"]
# The held VBP and VCN keep their level through power-down by design, so their
# masters are the nodes that park.
HIGH_PARKED = ["vbp_m", "vcn_m", "vcp", "col"]
LOW_PARKED = ["vbd", "vcd", "vbr", "vref", "ibias"]
WRDATA_SIGNALS = SIGNALS + HIGH_PARKED[:-1] + LOW_PARKED


def last_outside(time, values, level, band, start, stop):
    """Time in [start, stop] from which a waveform stays inside level +- band.

    This is the first simulated point after the last one outside the band, so
    on a coarse time step the figure errs late by at most one step, never early.
    """
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(values - level) > band))[0]
    if outside.size == 0:
        return start
    return float(time[min(outside[-1] + 1, len(time) - 1)])


def wake_figures(time, waves, vdd):
    """settle_ns on COL and row_ns on OUT and the parked column."""
    half = vdd / 2
    t_wake = crossing(time, waves["wake"], half, rising=True)
    t_sample = crossing(time, waves["shs"], half, rising=False, after=t_wake)
    t_release = crossing(time, waves["hold"], half, rising=False, after=t_wake)
    t_sleep = crossing(time, waves["wake"], half, rising=False, after=t_wake)

    signal = value_at(time, waves["col"], t_sample)
    t_settled = last_outside(time, waves["col"], signal, SETTLE_BAND, t_wake, t_sample)

    held = value_at(time, waves["out"], t_release - 1e-9)
    t_held = last_outside(time, waves["out"], held, SETTLE_BAND, t_wake, t_release)

    t_parked = t_sleep
    for name in HIGH_PARKED + LOW_PARKED:
        level = vdd if name in HIGH_PARKED else 0.0
        values = waves[name]
        if abs(values[-1] - level) > PARK_BAND:
            raise MeasurementError(f"{name} never parks: ends at {values[-1]:.3f} V")
        t_parked = max(t_parked, last_outside(time, values, level, PARK_BAND, t_sleep, time[-1]))

    return {
        "settle_ns": 1e9 * (t_settled - t_wake),
        "row_ns": 1e9 * (max(t_held, t_release, t_parked) - t_wake),
        "signal_v": signal,
    }


def main(arguments):
    if len(arguments) != 2:
        raise MeasurementError("usage: wake.py WRDATA VDD")
    time, waves = read_wrdata(arguments[0], WRDATA_SIGNALS)
    print(f"wake: {len(time)} points from {arguments[0]}", file=sys.stderr)
    report(wake_figures(time, waves, float(arguments[1])))


if __name__ == "__main__":
    run(main)
