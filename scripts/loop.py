"""Loop gain and phase margin from a closed-loop AC response.

The CTIA's feedback capacitor and the DDS's hold capacitor sit inside their
cells, so the loop cannot be opened at a port. Each bench run gives instead the
closed-loop response, whose ideal form is known: the feedback admittance
(g + sC) for the CTIA, a constant for the DDS. Fitting that ideal at the lowest
frequency, where the loop gain is large, leaves H = T / (1 + T).
"""

import sys

import numpy as np

from waveform import MeasurementError, read_table, report, run


def read_ac(path):
    """Frequency and complex response from wrdata of one complex vector."""
    table = read_table(path, 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequencies must be positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def feedback_capacitance(frequency, response):
    """Feedback capacitance from the lowest frequency of a transimpedance."""
    capacitance = (1 / response[0]).imag / (2 * np.pi * frequency[0])
    if capacitance <= 0:
        raise MeasurementError("the lowest frequency shows no feedback capacitance")
    return capacitance


def loop_from_integrator(frequency, response, capacitance=None):
    """T from a closed-loop transimpedance whose ideal is 1 / (g + sC).

    With M4 partly on, g swamps sC at the lowest frequency, so the capacitance
    of a run with M4 off is passed in and only g is fitted.
    """
    if capacitance is None:
        capacitance = feedback_capacitance(frequency, response)
    conductance = (1 / response[0]).real
    ideal = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    return closed_to_loop(response / ideal)


def loop_from_gain(response):
    """T from a closed-loop voltage gain whose ideal is flat."""
    return closed_to_loop(response / response[0])


def closed_to_loop(closed):
    """Loop gain T from a closed loop normalised to its ideal, H = T / (1 + T)."""
    if np.any(np.isclose(closed, 1, rtol=0, atol=1e-12)[1:]):
        raise MeasurementError("closed-loop response equals its ideal beyond the first point")
    with np.errstate(divide="ignore", invalid="ignore"):
        return closed / (1 - closed)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity crossing of |T|, and that frequency."""
    magnitude = np.abs(loop[1:])
    phase = np.degrees(np.unwrap(np.angle(loop[1:])))
    if phase[0] > 90:
        phase -= 360
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or crossings.size == 0:
        raise MeasurementError("loop gain does not cross unity in the swept range")
    index = crossings[0]
    f = frequency[1:]
    weight = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing_phase = phase[index] + weight * (phase[index + 1] - phase[index])
    crossing_frequency = np.exp(np.log(f[index]) + weight * (np.log(f[index + 1]) - np.log(f[index])))
    return 180 + crossing_phase, crossing_frequency


def main(arguments):
    if len(arguments) < 3:
        raise MeasurementError("usage: loop.py CTIA_BOTTOM CTIA_TOP DDS_HOLD [RELEASE ...]")
    figures = {}
    margins = []
    runs = {name: read_ac(path) for name, path in [("bottom", arguments[0]), ("top", arguments[1])]}
    capacitance = feedback_capacitance(*runs["bottom"])
    for name, (frequency, response) in runs.items():
        margin, crossing = phase_margin(frequency, loop_from_integrator(frequency, response))
        print(f"loop: CTIA at the {name} of the swing, {margin:.1f} deg at {crossing / 1e6:.2f} MHz", file=sys.stderr)
        figures[f"ctia_pm_{name}_deg"] = margin
        figures[f"ctia_unity_{name}_mhz"] = crossing / 1e6
        margins.append(margin)
    figures["ctia_pm_deg"] = min(margins)

    frequency, response = read_ac(arguments[2])
    margin, crossing = phase_margin(frequency, loop_from_gain(response))
    print(f"loop: DDS in hold, {margin:.1f} deg at {crossing / 1e6:.2f} MHz", file=sys.stderr)
    figures["dds_pm_deg"] = margin
    figures["dds_unity_mhz"] = crossing / 1e6

    release = []
    for path in arguments[3:]:
        frequency, response = read_ac(path)
        release.append(phase_margin(frequency, loop_from_integrator(frequency, response, capacitance))[0])
        print(f"loop: CTIA during the release ({path}), {release[-1]:.1f} deg", file=sys.stderr)
    if release:
        figures["ctia_release_pm_min_deg"] = min(release)
    report(figures)


if __name__ == "__main__":
    run(main)
