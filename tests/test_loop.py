import numpy as np
import pytest

import loop
from two_pole import analytic_margin, two_pole
from waveform import MeasurementError

FREQUENCY = np.logspace(3, 10, 281)


def test_flat_loop_recovers_known_margin():
    print("loop: a two-pole loop closed around a flat ideal")
    loop_gain = two_pole(FREQUENCY, 2000, 5e4, 50e6)
    closed = 0.98 * loop_gain / (1 + loop_gain)
    margin, _ = loop.phase_margin(FREQUENCY, loop.loop_from_gain(closed))
    assert margin == pytest.approx(analytic_margin(2000, 5e4, 50e6), abs=0.5)


def test_integrator_loop_recovers_margin_and_capacitance_scale():
    print("loop: a CTIA-like integrator with feedback 5.3 fF and a leak")
    loop_gain = two_pole(FREQUENCY, 3000, 2e4, 20e6)
    ideal = 1 / (1e-13 + 2j * np.pi * FREQUENCY * 5.3e-15)
    closed = ideal * loop_gain / (1 + loop_gain)
    margin, crossing = loop.phase_margin(FREQUENCY, loop.loop_from_integrator(FREQUENCY, closed))
    assert margin == pytest.approx(analytic_margin(3000, 2e4, 20e6), abs=0.5)
    assert 1e6 < crossing < 1e8


def test_poles_in_both_orders_give_one_margin():
    print("loop: swapping which pole is named first changes nothing")
    a = loop.phase_margin(FREQUENCY, loop.loop_from_gain(two_pole(FREQUENCY, 2000, 5e4, 8e6) / (1 + two_pole(FREQUENCY, 2000, 5e4, 8e6))))[0]
    b = loop.phase_margin(FREQUENCY, loop.loop_from_gain(two_pole(FREQUENCY, 2000, 8e6, 5e4) / (1 + two_pole(FREQUENCY, 2000, 8e6, 5e4))))[0]
    assert a == pytest.approx(b, abs=1e-6)
    assert a < 60


def test_lower_margin_wins(tmp_path, capsys):
    print("loop: the smaller of bottom and top is the CTIA figure, in both orders")
    def write(name, pole2):
        loop_gain = two_pole(FREQUENCY, 3000, 2e4, pole2)
        closed = 1 / (2j * np.pi * FREQUENCY * 5e-15) * loop_gain / (1 + loop_gain)
        path = tmp_path / name
        np.savetxt(path, np.column_stack([FREQUENCY, closed.real, closed.imag]))
        return str(path)
    good, poor = write("good.txt", 100e6), write("poor.txt", 10e6)
    dds = write("dds.txt", 100e6)
    for order in [(good, poor), (poor, good)]:
        loop.main([order[0], order[1], dds])
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        expected = min(float(lines["ctia_pm_bottom_deg"]), float(lines["ctia_pm_top_deg"]))
        assert float(lines["ctia_pm_deg"]) == pytest.approx(expected)
        assert float(lines["ctia_pm_deg"]) == pytest.approx(analytic_margin(3000, 2e4, 10e6), abs=0.5)


def test_no_crossing_fails():
    print("loop: a loop still above unity at the top of the sweep must fail")
    loop_gain = two_pole(FREQUENCY, 1e8, 1e3, 1e12)
    with pytest.raises(MeasurementError, match="does not cross"):
        loop.phase_margin(FREQUENCY, loop.loop_from_gain(loop_gain / (1 + loop_gain)))


def test_garbled_file_fails(tmp_path):
    print("loop: a two-column file must fail")
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1.0\n1e4 0.9\n")
    with pytest.raises(MeasurementError, match="fields"):
        loop.read_ac(str(path))
