import numpy as np
import pytest

import noise
from waveform import MeasurementError


def test_white_density_gives_twice_its_power():
    print("noise: white density above 20 kHz counts twice, once per sample")
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, 1e-8)
    low, high = noise.weighted_power(frequency, density)
    assert high == pytest.approx(2 * 1e-16 * (1e9 - 20e3), rel=0.02)
    # below the split 4 sin^2 averages to 2 over whole periods of 1 kHz
    assert low == pytest.approx(2 * 1e-16 * 20e3, rel=0.05)


def test_flicker_weighting_suppresses_low_frequencies():
    print("noise: flicker far below 1/T is cancelled by the two samples")
    frequency = np.logspace(0, 9, 181)
    density = np.where(frequency < 2, 1e-3, 1e-12)
    low, _ = noise.weighted_power(frequency, density)
    # 4 sin^2(pi f T) is about (2 pi f T)^2 here, so 1 to 2 Hz gives 4 pi^2 T^2 7/3
    expected = 1e-6 * 4 * np.pi**2 * 1e-6 * 7 / 3
    assert low == pytest.approx(expected, rel=0.2)
    assert low < 1e-6 * 1e-3


def test_freeze_of_an_exponential_release():
    print("noise: R C growing as exp(s t / n UT) freezes at n UT / s")
    slope = 0.2e6          # V/s, 0.2 mV/ns
    thermal = 1.4 * 0.0259
    levels = np.linspace(0.5, 1.2, 15)
    capacitance = 5e-15
    conductance = 1e-6 * np.exp((levels - 1.2) / thermal)
    time = np.linspace(0, 4e-6, 40001)
    level = np.maximum(1.2 - slope * time, 0.4)
    tau = noise.freeze_time_constant(time, level, levels, conductance, capacitance)
    assert tau == pytest.approx(thermal / slope, rel=0.02)


def test_slower_release_freezes_later_in_both_ladder_orders():
    print("noise: halving the slope doubles the freeze time constant, ladder in either order")
    thermal = 1.4 * 0.0259
    levels = np.linspace(0.5, 1.2, 15)
    conductance = 1e-6 * np.exp((levels - 1.2) / thermal)
    time = np.linspace(0, 8e-6, 80001)
    fast = noise.freeze_time_constant(time, 1.2 - 0.2e6 * time, levels, conductance, 5e-15)
    slow = noise.freeze_time_constant(time, 1.2 - 0.1e6 * time, levels[::-1], conductance[::-1], 5e-15)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_release_outside_the_ladder_fails():
    print("noise: a release that never enters the ladder must fail")
    levels = np.linspace(0.5, 1.2, 15)
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="ladder"):
        noise.freeze_time_constant(time, np.full_like(time, 1.5), levels, np.exp(levels * 20), 5e-15)


def test_device_totals_skip_mechanisms():
    print("noise: mechanism entries are not counted twice")
    vectors = {
        "frequency": np.ones(2),
        "onoise_spectrum": np.ones(2),
        "onoise_m.xcol.xpixel0.m1": np.ones(2),
        "onoise_m.xcol.xpixel0.m1_1overf": np.ones(2),
        "onoise_m.xcol.xload.m1": np.ones(2),
        "onoise.m.xcol.xbias.xmnc.msky130_fd_pr__nfet_01v8": np.ones(2),
        "onoise.m.xcol.xbias.xmnc.msky130_fd_pr__nfet_01v8.1overf": np.ones(2),
        "onoise.m.xcol.xbias.xmnc.msky130_fd_pr__nfet_01v8.id": np.ones(2),
    }
    assert sorted(noise.device_totals(vectors)) == [
        "onoise.m.xcol.xbias.xmnc.msky130_fd_pr__nfet_01v8",
        "onoise_m.xcol.xload.m1",
        "onoise_m.xcol.xpixel0.m1",
    ]


def test_raw_file_round_trip(tmp_path):
    print("noise: an ASCII rawfile is read back")
    path = tmp_path / "spectra.raw"
    path.write_text(
        "Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0\n\t2e-8\n\n 1\t10.0\n\t1e-8\n"
    )
    vectors = noise.read_raw_ascii(str(path))
    assert vectors["frequency"] == pytest.approx([1.0, 10.0])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-8, 1e-8])


def test_truncated_raw_file_fails(tmp_path):
    print("noise: a rawfile cut short must fail")
    path = tmp_path / "spectra.raw"
    path.write_text(
        "Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0\n\t2e-8\n"
    )
    with pytest.raises(MeasurementError, match="expected 4"):
        noise.read_raw_ascii(str(path))


def test_missing_raw_file_fails(tmp_path):
    print("noise: a missing rawfile must fail")
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.read_raw_ascii(str(tmp_path / "absent.raw"))


def exponential_release(slope=0.2e6, thermal=1.4 * 0.0259):
    """A linear fall of RST from 1.2 V and an M4 conductance that grows e-fold every n UT."""
    levels = np.linspace(0.5, 1.2, 15)
    conductance = 1e-6 * np.exp((levels - 1.2) / thermal)
    time = np.linspace(0, 4e-6, 40001)
    level = np.maximum(1.2 - slope * time, 0.4)
    return time, level, levels, conductance


def test_freeze_time_after_the_fall_starts():
    print("noise: the freeze of an exponential release comes n UT/s ln(n UT/(s R0 C)) after RST falls")
    slope, thermal, capacitance = 0.2e6, 1.4 * 0.0259, 5e-15
    time, level, levels, conductance = exponential_release(slope, thermal)
    tau, frozen_at = noise.release_freeze(time, level, levels, conductance, capacitance)
    start = noise.fall_start(time, level)
    # R C starts at 5 ns at 1.2 V and grows as exp(s t / n UT)
    expected = thermal / slope * np.log(thermal / slope / 5e-9)
    assert start == pytest.approx(0.06 / slope, rel=1e-3)
    assert frozen_at == pytest.approx(expected, rel=0.01)
    assert tau == pytest.approx(thermal / slope, rel=0.02)


def test_freeze_on_the_rst_end_edge_counts_as_cut():
    print("noise: a freeze 1500 ns after RST falls lands before RST_END, one on its edge does not")
    assert noise.freezes_before_end(1500e-9)
    assert not noise.freezes_before_end(1595e-9)
    assert not noise.freezes_before_end(1700e-9)


def test_release_that_never_falls_fails():
    print("noise: a release waveform with RST stuck high must fail")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="falling"):
        noise.fall_start(time, np.full_like(time, 1.8))


def test_supply_response_in_electrons_per_mv():
    print("noise: 0.1 V/V at 1 kHz on 5 fF is 3.12 e- per mV")
    frequency = np.logspace(3, 4, 6)
    response = np.full(frequency.size, 0.1 + 0j)
    assert noise.supply_electrons_per_mv(frequency, response, 5e-15) == pytest.approx(3.1210, rel=1e-4)
    # read at 1 kHz, not at the top of the run
    falling = 0.1 * 1e3 / frequency + 0j
    assert noise.supply_electrons_per_mv(frequency, falling, 5e-15) == pytest.approx(3.1210, rel=1e-4)


def test_supply_run_above_1khz_fails():
    print("noise: a supply run that starts above 1 kHz must fail")
    frequency = np.logspace(3.5, 4, 4)
    with pytest.raises(MeasurementError, match="1000 Hz"):
        noise.supply_electrons_per_mv(frequency, np.full(4, 0.1 + 0j), 5e-15)


def test_missing_or_garbled_supply_run_fails(tmp_path):
    print("noise: a missing supply run, or one with a column short, must fail")
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.read_supplies(str(tmp_path))
    (tmp_path / "supply_vddd.txt").write_text(" 1.0e3 1.0e-2 1.0e-4\n 1.6e3 1.0e-2 1.5e-4\n")
    (tmp_path / "supply_vdda.txt").write_text(" 1.0e3 1.0e-2\n 1.6e3 1.0e-2\n")
    with pytest.raises(MeasurementError, match="expected 3"):
        noise.read_supplies(str(tmp_path))
