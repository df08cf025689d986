import numpy as np
import pytest

import transfer
from waveform import MeasurementError

ELECTRON = 1.602176634e-19


def reads(gain_uv, count=9, top_fc=3.0, bow=0.0):
    charge = np.linspace(0, top_fc * 1e-15, count)
    electrons = charge / ELECTRON
    span = electrons[-1]
    output = 0.35 + gain_uv * 1e-6 * electrons + bow * (electrons / span) ** 2
    return charge, output


def test_known_gain():
    print("transfer: 30 uV/e- line")
    charge, output = reads(30.0)
    figures = transfer.transfer(charge, output)
    assert figures["gain_uv_per_e"] == pytest.approx(30.0, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_gain_scales_with_capacitance():
    print("transfer: halving the gain halves the slope")
    figures_a = transfer.transfer(*reads(40.0))
    figures_b = transfer.transfer(*reads(20.0, top_fc=6.0))
    assert figures_a["gain_uv_per_e"] == pytest.approx(2 * figures_b["gain_uv_per_e"], rel=1e-6)


def test_falling_response_fails():
    print("transfer: an output that falls with charge must fail")
    charge, output = reads(30.0)
    with pytest.raises(MeasurementError, match="less than 400 mV"):
        transfer.transfer(charge, 2 * output[0] - output)


def test_known_bow():
    print("transfer: a parabolic bow of 8 mV over exactly 400 mV")
    top_fc = 0.4 / 30e-6 * ELECTRON * 1e15
    charge, output = reads(30.0, top_fc=top_fc, bow=8e-3)
    figures = transfer.transfer(charge, output)
    # a line fitted to x^2 at nine equal steps on [0, 1] leaves 7/48 of the bow at each end
    expected = 100 * 8e-3 * 7 / 48 / 0.4
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-6)


def test_compressed_top_is_left_out():
    print("transfer: reads past the first 400 mV do not enter the fit")
    charge, output = reads(30.0, count=13, top_fc=4.0)
    straight = transfer.transfer(charge, output)
    response = output - output[0]
    bent = np.where(response > 0.45, output[0] + 0.45 + 0.2 * (response - 0.45), output)
    figures = transfer.transfer(charge, bent)
    assert figures["fitted_reads"] == straight["fitted_reads"] == 8
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_uv_per_e"] == pytest.approx(30.0, rel=1e-6)


def test_bend_inside_the_range_counts():
    print("transfer: a kink at 300 mV raises the INL")
    charge, output = reads(30.0, count=13, top_fc=4.0)
    response = output - output[0]
    bent = np.where(response > 0.3, output[0] + 0.3 + 0.8 * (response - 0.3), output)
    assert transfer.transfer(charge, bent)["inl_pct"] > 1.0


def test_short_span_fails():
    print("transfer: a 200 mV span must fail")
    charge, output = reads(30.0, top_fc=1.0)
    with pytest.raises(MeasurementError, match="less than 400 mV"):
        transfer.transfer(charge, output)


def test_unordered_charges_fail():
    print("transfer: charges out of order must fail")
    charge, output = reads(30.0)
    with pytest.raises(MeasurementError):
        transfer.transfer(charge[::-1], output[::-1])


def synthetic_rows(gain_v_per_fc, charges_fc):
    """WAKE, photocurrent and OUT of back-to-back 5 us rows."""
    time = np.arange(0, 5e-6 * (len(charges_fc) + 1) + 1e-6, 1e-9)
    phase = np.mod(time - 1e-6, 5e-6)
    row = np.floor((time - 1e-6) / 5e-6).astype(int)
    wake = np.where((time >= 1e-6) & (phase < 4.8e-6), 1.8, 0.0)
    photo = np.zeros_like(time)
    out = np.zeros_like(time)
    for index, charge in enumerate(charges_fc):
        window = (row == index) & (phase >= 4.4e-6) & (phase < 4.9e-6)
        photo[window] = charge * 1e-15 / 0.5e-6 * 1e12
        hold = (row == index + 1) & (phase > 1.2e-6) & (phase < 4.8e-6)
        out[hold] = 0.35 + gain_v_per_fc * charge
    return time, wake, photo, out


def test_reads_from_waveforms():
    print("transfer: charges and outputs recovered from row waveforms")
    charges = [0.0, 0.5, 1.0, 1.5]
    time, wake, photo, out = synthetic_rows(0.2, charges)
    charge, output = transfer.reads_from_waves(time, wake, photo, out, 1.8)
    assert charge * 1e15 == pytest.approx(charges, abs=5e-3)
    assert output == pytest.approx([0.35 + 0.2 * q for q in charges], abs=1e-9)


def test_too_few_rows_fail():
    print("transfer: two rows are too few")
    time, wake, photo, out = synthetic_rows(0.2, [0.0])
    with pytest.raises(MeasurementError, match="rows found"):
        transfer.reads_from_waves(time, wake, photo, out, 1.8)


def test_missing_file_fails(tmp_path, capsys):
    print("transfer: a missing file must fail")
    with pytest.raises(SystemExit) as stop:
        transfer.run(lambda _: transfer.main([str(tmp_path / "absent.txt"), "1.8"]))
    assert stop.value.code == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    print("transfer: a garbled line must fail")
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0.5 0 0.35\n1e-9 1.8 1e-9 0.5 1e-9\n")
    with pytest.raises(MeasurementError, match="fields"):
        transfer.main([str(path), "1.8"])
    path.write_text("0 0 0 0.5 0 0.35\n1e-9 1.8 1e-9 0.5 1e-9 abc\n")
    with pytest.raises(MeasurementError):
        transfer.main([str(path), "1.8"])
