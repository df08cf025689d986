import numpy as np
import pytest

import dds_loop
from two_pole import analytic_margin, two_pole
from waveform import MeasurementError

FREQUENCY = np.logspace(3, 10, 141)


def write_hold(path, dc_gain, pole1, pole2, ratio=-1.0):
    loop_gain = two_pole(FREQUENCY, dc_gain, pole1, pole2)
    closed = ratio * loop_gain / (1 + loop_gain)
    np.savetxt(path, np.column_stack([FREQUENCY, closed.real, closed.imag]))
    return str(path)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_known_loop_gives_its_margin(tmp_path, capsys):
    print("dds_loop: an inverting two-pole loop with a known margin")
    path = write_hold(tmp_path / "hold.txt", 300, 30e3, 20e6)
    dds_loop.main([path])
    printed = figures(capsys.readouterr().out)
    assert printed["dds_pm_deg"] == pytest.approx(analytic_margin(300, 30e3, 20e6), abs=0.5)
    assert 5 < printed["dds_unity_mhz"] < 15


def test_second_pole_moves_the_margin_both_ways(tmp_path, capsys):
    print("dds_loop: a lower second pole gives less margin, in either order of runs")
    margins = {}
    for pole2 in [40e6, 5e6, 40e6]:
        dds_loop.main([write_hold(tmp_path / f"hold_{pole2:g}.txt", 300, 30e3, pole2)])
        margins[pole2] = figures(capsys.readouterr().out)["dds_pm_deg"]
    assert margins[5e6] < 50 < 65 < margins[40e6]


def test_missing_file_fails(tmp_path):
    print("dds_loop: a missing file must fail")
    with pytest.raises(MeasurementError, match="cannot read"):
        dds_loop.main([str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    print("dds_loop: a two-column file must fail")
    path = tmp_path / "hold.txt"
    path.write_text("1e3 -1.0\n1e4 -0.99\n")
    with pytest.raises(MeasurementError, match="fields"):
        dds_loop.main([str(path)])


def test_wrong_arguments_fail():
    print("dds_loop: no file named must fail")
    with pytest.raises(MeasurementError, match="usage"):
        dds_loop.main([])
