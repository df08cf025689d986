"""Two-pole loop gain with a known phase margin, for the loop tests."""

import numpy as np


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(dc_gain, pole1, pole2):
    grid = np.logspace(0, 12, 200001)
    loop_gain = two_pole(grid, dc_gain, pole1, pole2)
    index = np.argmin(np.abs(np.abs(loop_gain) - 1))
    return 180 + np.degrees(np.angle(loop_gain[index]))
