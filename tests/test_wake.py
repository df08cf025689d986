import numpy as np
import pytest

import wake
from waveform import MeasurementError

VDD = 1.8
HIGH = [name for name in wake.HIGH_PARKED if name != "col"]
NAMES = wake.SIGNALS + HIGH + wake.LOW_PARKED


def step(time, start, width=1e-9):
    return np.clip((time - start) / width, 0, 1)


def settle(time, start, begin, end, tau):
    elapsed = np.maximum(time - start, 0)
    return np.where(time < start, begin, end + (begin - end) * np.exp(-elapsed / tau))


def row(park_tau=None):
    park_tau = park_tau or {}
    time = np.arange(0, 6000e-9, 0.1e-9)
    waves = {
        "wake": VDD * (step(time, 100e-9) - step(time, 4900e-9)),
        "shs": VDD * (step(time, 100e-9) - step(time, 1100e-9)),
        "hold": VDD * (step(time, 1150e-9) - step(time, 4900e-9)),
    }
    col = settle(time, 200e-9, VDD, 0.8, 50e-9)
    col = np.where(time > 1200e-9, settle(time, 1200e-9, col[12000], 0.4, 10e-9), col)
    col = np.where(time > 3200e-9, settle(time, 3200e-9, 0.4, VDD, 5e-9), col)
    waves["col"] = col
    waves["out"] = settle(time, 1200e-9, 0.0, 0.75, 100e-9)
    for name in HIGH:
        on = settle(time, 100e-9, VDD, 1.0, 10e-9)
        waves[name] = np.where(time > 4900e-9, settle(time, 4900e-9, 1.0, VDD, park_tau.get(name, 5e-9)), on)
    for name in wake.LOW_PARKED:
        on = settle(time, 100e-9, 0.0, 0.6, 10e-9)
        waves[name] = np.where(time > 4900e-9, settle(time, 4900e-9, 0.6, 0.0, park_tau.get(name, 5e-9)), on)
    return time, waves


def test_known_settling():
    print("wake: COL settles with a 50 ns time constant after 100 ns of delay")
    figures = wake.wake_figures(*row(), VDD)
    expected = 99.5 + 50 * np.log(1.0 / 2e-3)
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["signal_v"] == pytest.approx(0.8, abs=1e-3)


def test_coarse_step_never_reads_early():
    print("wake: on a 5 ns step the settling reads late by less than a step, never early")
    time, waves = row()
    coarse = slice(None, None, 50)
    figures = wake.wake_figures(time[coarse], {name: wave[coarse] for name, wave in waves.items()}, VDD)
    exact = 99.5 + 50 * np.log(1.0 / 2e-3)
    assert exact <= figures["settle_ns"] <= exact + 5.0


def test_row_ends_with_the_slowest_parked_node():
    print("wake: the later of two parking nodes sets the row time, in both orders")
    for name_slow, name_fast in [("vbp_m", "vref"), ("vref", "vbp_m")]:
        tau = {name_slow: 20e-9, name_fast: 2e-9}
        figures = wake.wake_figures(*row(tau), VDD)
        level = 0.8 if name_slow == "vbp_m" else 0.6
        expected = 4799.5 + 20 * np.log(level / 0.05)
        assert figures["row_ns"] == pytest.approx(expected, abs=0.5)


def test_swapped_wake_edge_fails():
    print("wake: WAKE that never rises must fail")
    time, waves = row()
    waves["wake"] = VDD - waves["wake"]
    waves["wake"][0] = VDD
    with pytest.raises(MeasurementError):
        wake.wake_figures(time, waves, VDD)


def test_node_that_never_parks_fails():
    print("wake: a bias node stuck at its active level must fail")
    time, waves = row()
    waves["vbd"] = np.where(time > 100e-9, 0.6, 0.0)
    with pytest.raises(MeasurementError, match="never parks"):
        wake.wake_figures(time, waves, VDD)


def test_garbled_file_fails(tmp_path):
    print("wake: a file with a missing column must fail")
    path = tmp_path / "wake.txt"
    path.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(MeasurementError, match="fields"):
        wake.main([str(path), "1.8"])


def test_missing_file_fails(tmp_path):
    print("wake: a missing file must fail")
    with pytest.raises(MeasurementError, match="cannot read"):
        wake.main([str(tmp_path / "absent.txt"), "1.8"])
