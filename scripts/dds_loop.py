"""DDS amplifier loop in hold, from its closed-loop gain."""

import sys

from loop import loop_from_gain, phase_margin, read_ac
from waveform import MeasurementError, report, run


def main(arguments):
    if len(arguments) != 1:
        raise MeasurementError("usage: dds_loop.py DDS_HOLD")
    frequency, response = read_ac(arguments[0])
    margin, crossing = phase_margin(frequency, loop_from_gain(response))
    print(f"dds_loop: DDS in hold, {margin:.1f} deg at {crossing / 1e6:.2f} MHz", file=sys.stderr)
    report({"dds_pm_deg": margin, "dds_unity_mhz": crossing / 1e6})


if __name__ == "__main__":
    run(main)
