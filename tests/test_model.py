import numpy as np
import pytest

import model
import model_records
import model_equations as equations
from waveform import MeasurementError

TYPICAL = {
    "CFB_F": 4.3e-15, "CP_F": 180e-15, "CTIA_GAIN": 1400.0, "VSTAR_V": 0.62, "LEAKAGE_A": 3e-15,
    "PEDESTAL_C": 0.24e-15, "KNEE_LOSS_V": 0.02, "KNEE_V": 1.68, "KNEE_WIDTH_V": 0.04, "COL_BOTTOM_V": 0.3,
    "CH2_F": 1e-12, "CH_RATIO": 0.99, "CX_F": 0.6e-12, "DDS_GAIN": 900.0, "VTRIP_V": 0.74,
    "X_CHARGE_C": -10e-15, "VREF_V": 0.32, "OUT_TOP_V": 1.7, "OUT_KNEE_V": 0.03, "OUT_BOTTOM_V": 0.05,
}


def test_capacitances_from_a_known_island():
    print("model: Cfb and C_p come back from the AC response of a known island")
    cfb, cp = 4.5e-15, 170e-15
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    omega = 2 * np.pi * frequency
    # open-loop gain of 1000 with a pole at 3 kHz; jw[(cp + cfb) pd - cfb col] = -1 pA with col = -gain pd
    gain = 1000 / (1 + 1j * frequency / 3e3)
    photodiode = -1e-12 / (1j * omega * (cp + cfb + cfb * gain))
    column = -gain * photodiode
    found = model.island_capacitances(frequency, column, photodiode)
    assert found == pytest.approx((cfb, cp), rel=1e-6)


def test_swapped_column_sign_fails():
    print("model: a column line in phase with PD gives no feedback capacitance and fails")
    frequency = np.array([1e3, 1e4, 1e5])
    gain = 1000 / (1 + 1j * frequency / 3e3)
    photodiode = -1e-12 / (1j * 2 * np.pi * frequency * (175e-15 + 4.5e-15 * gain))
    with pytest.raises(MeasurementError, match="out of range"):
        model.island_capacitances(frequency, gain * photodiode, photodiode)


def test_ctia_is_q_over_cfb_below_the_knee():
    print("model: 1 fC moves the column line by 1 fC over the effective Cfb, not twice or minus that")
    column = equations.ctia_column(TYPICAL, np.array([0.0, 1e-15]), 1.8)
    step = column[1] - column[0]
    assert column[0] == pytest.approx(TYPICAL["VSTAR_V"], abs=1e-6)
    assert step == pytest.approx(1e-15 / equations.effective_feedback(TYPICAL), rel=2e-3)
    assert 0.2 < step < 0.24


def test_ctia_compresses_at_the_top():
    print("model: the column line stays below VDDA and compresses past the knee")
    charges = np.linspace(0, 12e-15, 25)
    column = equations.ctia_column(TYPICAL, charges, 1.8)
    assert np.all(np.diff(column) > 0)
    assert column[-1] < 1.8
    assert np.diff(column)[-1] < 0.3 * np.diff(column)[0]


def test_dds_adds_the_step_to_vref():
    print("model: OUT rises from VREF by the column line's fall, times the closed-loop ratio")
    ideal = dict(TYPICAL, DDS_GAIN=1e9, X_CHARGE_C=0.0, CH_RATIO=1.0)
    held = equations.dds_out(ideal, np.array([0.9, 1.2]), np.array([0.7, 0.7]))
    assert held == pytest.approx([0.52, 0.82], abs=1e-4)
    # a negative X charge raises OUT by its size over CH2
    raised = equations.dds_out(dict(ideal, X_CHARGE_C=-10e-15), np.array([0.9]), np.array([0.7]))
    assert raised[0] - held[0] == pytest.approx(0.01, abs=1e-4)


def test_dds_fit_recovers_gain_and_x_charge():
    print("model: the DDS reads give back the amplifier's gain and the X charge")
    truth = dict(TYPICAL, DDS_GAIN=800.0, X_CHARGE_C=-12e-15)
    step = 0.15 * (np.arange(12) - 2)
    reset = np.full(12, 0.65)
    reads = np.column_stack([reset + step, reset, equations.dds_out(truth, reset + step, reset)])
    found = model.dds_static(reads, truth["VTRIP_V"], truth["VREF_V"], truth["CH_RATIO"], truth["CX_F"])
    assert found["DDS_GAIN"] == pytest.approx(800.0, rel=0.02)
    assert found["X_CHARGE_C"] == pytest.approx(-12e-15, rel=0.02)
    assert found["OUT_TOP_V"] == pytest.approx(1.7, abs=0.01)


def test_ctia_static_recovers_the_knee():
    print("model: the static sweep gives back V*, the gain and a knee that reproduces the column line")
    truth = dict(TYPICAL)
    shift = np.round(np.arange(-0.3, 1.5001, 0.02), 6)
    charges = np.linspace(-0.5e-15, 40e-15, 4000)
    column_of_charge = equations.ctia_column(truth, charges, 1.8)
    # each shift point sits where column - pd equals the shift
    pd_of_charge = truth["VSTAR_V"] - (column_of_charge - truth["VSTAR_V"]) / truth["CTIA_GAIN"] \
        - equations.knee_loss(truth, column_of_charge)
    column = np.interp(shift, column_of_charge - pd_of_charge, column_of_charge)
    photodiode = np.interp(shift, column_of_charge - pd_of_charge, pd_of_charge)
    found = model.ctia_static(shift, column, photodiode, truth["CFB_F"], truth["CP_F"], 1.8)
    assert found["VSTAR_V"] == pytest.approx(0.62, abs=1e-4)
    assert found["CTIA_GAIN"] == pytest.approx(1400, rel=0.05)
    check = np.linspace(0, 10e-15, 11)
    assert equations.ctia_column(dict(found), check, 1.8) == pytest.approx(
        equations.ctia_column(truth, check, 1.8), abs=1e-3)


def test_agreement_takes_the_worst_read_in_both_orders():
    print("model: the largest difference sets the error, wherever it sits")
    transistor = np.array([0.40, 0.80, 1.20])
    first = np.array([0.41, 0.80, 1.20])
    last = np.array([0.40, 0.80, 1.18])
    assert model.agreement(transistor, first) == pytest.approx(100 * 0.01 / 0.8)
    assert model.agreement(transistor, last) == pytest.approx(100 * 0.02 / 0.8)
    assert model.agreement(transistor, last[::-1] * 0 + np.array([0.38, 0.80, 1.21])) == pytest.approx(100 * 0.02 / 0.8)


def test_agreement_needs_a_rising_response():
    print("model: a transistor response that falls, or reads that do not pair up, must fail")
    with pytest.raises(MeasurementError, match="does not rise"):
        model.agreement(np.array([1.0, 0.5]), np.array([1.0, 0.5]))
    with pytest.raises(MeasurementError, match="pair up"):
        model.agreement(np.array([0.4, 0.8, 1.2]), np.array([0.4, 0.8]))


def test_model_reads_are_parsed_and_checked():
    print("model: the model bench's read lines are read back, a missing or garbled one fails")
    good = "".join(f"read {index} {0.5e-15 * (index + 1):.6e} {0.4 + 0.1 * index:.6e}\n" for index in range(13))
    charges, outputs = model.read_model_reads("VCD info: dumpfile\n" + good)
    assert outputs[12] == pytest.approx(1.6)
    assert charges[0] == pytest.approx(0.5e-15)
    with pytest.raises(MeasurementError, match="expected 0 to 12"):
        model.read_model_reads(good.replace("read 7 ", "skip 7 "))
    with pytest.raises(MeasurementError, match="bad value"):
        model.read_model_reads(good.replace("read 3 2.000000e-15", "read 3 abc"))


def test_printed_values_fail_when_missing_or_garbled(tmp_path):
    print("model: an ngspice print file with a missing name, a garbled line or no file fails")
    path = tmp_path / "dark.txt"
    path.write_text("reset_v = 6.2e-01\nout_v = 4.3e-01\n")
    assert model.read_printed(path, ["reset_v", "out_v"])["out_v"] == pytest.approx(0.43)
    with pytest.raises(MeasurementError, match="missing vref_v"):
        model.read_printed(path, ["reset_v", "vref_v"])
    path.write_text("reset_v = 6.2e-01\nout_v = nonsense\n")
    with pytest.raises(MeasurementError, match="bad value"):
        model.read_printed(path, ["reset_v", "out_v"])
    with pytest.raises(MeasurementError, match="cannot read"):
        model.read_printed(tmp_path / "absent.txt", ["reset_v"])


def test_sweep_charges_are_checked():
    print("model: a photocurrent that delivers the wrong charge fails")
    time = np.arange(0, 75e-6, 5e-9)
    photo = np.full_like(time, 0.5)
    for index in range(model.READS):
        start = model.FIRST_ROW_S + index * model.ROW_S + 88 * model.CYCLE_S
        inside = (time >= start) & (time < start + model.WINDOW_S)
        photo[inside] += (model.DARK_CHARGE_C + index * model.SIGNAL_STEP_C) / model.WINDOW_S * 1e12
    out = 0.4 + 0.01 * time / 1e-6
    charges, outputs = model.sweep_reads(time, photo, out)
    assert charges[-1] == pytest.approx(6.5e-15)
    assert outputs[0] == pytest.approx(0.4 + 0.01 * (model.FIRST_ROW_S + model.ROW_S + 4.5e-6) / 1e-6)
    with pytest.raises(MeasurementError, match="expected"):
        model.sweep_reads(time, 2 * photo, out)


def test_environment_must_be_complete(monkeypatch):
    print("model: a run without the sign-off's environment fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        model.environment()


def test_short_reads_recover_gain_pedestal_and_x_charge():
    print("model: two short reads give back the loop gain, the pedestal and the X charge")
    truth = dict(TYPICAL, CTIA_GAIN=1800.0, PEDESTAL_C=0.3e-15, X_CHARGE_C=-7e-15)
    dark = model.DARK_CHARGE_C + (model.DARK_A + truth["LEAKAGE_A"]) * model.DARK_READ_S
    reads = {
        "reset_v": truth["VSTAR_V"],
        "signal_col_v": float(equations.ctia_column(truth, dark + truth["PEDESTAL_C"], 1.8)),
        "lit_col_v": float(equations.ctia_column(truth, dark + 2e-15 + truth["PEDESTAL_C"], 1.8)),
        "reset_col_v": float(equations.ctia_column(truth, truth["PEDESTAL_C"], 1.8)),
        "out_v": float(equations.read_out(truth, dark, 1.8)),
    }
    start = dict(truth, CTIA_GAIN=1000.0, PEDESTAL_C=0.0, X_CHARGE_C=0.0)
    found = model.read_parameters(start, reads, 1.8)
    assert found["CTIA_GAIN"] == pytest.approx(1800.0, rel=0.01)
    assert found["PEDESTAL_C"] == pytest.approx(0.3e-15, rel=0.01)
    assert found["X_CHARGE_C"] == pytest.approx(-7e-15, rel=0.01)


def test_falling_short_read_fails():
    print("model: a second read below the first must fail")
    reads = {"reset_v": 0.62, "signal_col_v": 0.8, "lit_col_v": 0.7, "reset_col_v": 0.67, "out_v": 0.44}
    with pytest.raises(MeasurementError, match="does not rise"):
        model.read_parameters(dict(TYPICAL), reads, 1.8)


def test_record_linearity_of_a_clipped_line():
    print("model records: a line clipped at 1.2 V gives its slope, no INL and the 2 % departure")
    charges = np.linspace(0, 6e-15, 101)
    outputs = np.minimum(0.4 + 0.2e15 * charges, 1.2)
    figures = model_records.linearity(charges, outputs)
    assert figures["gain_uv_per_e"] == pytest.approx(0.2e15 * 1.602176634e-19 * 1e6, rel=1e-6)
    assert figures["inl_pct"] < 1e-6
    # 2 % below the line of 0.2 V/fC, from 0.4 V: at 4.0816 fC
    assert figures["unclipped_fc"] == pytest.approx(0.8 / 0.2 / 0.98, rel=0.01)


def test_record_parameters_must_be_complete(tmp_path):
    print("model records: a parameter file without VREF_V, or with a garbled line, fails")
    (tmp_path / "model_parameters.txt").write_text("CFB_F = 4.3e-15\nCH_RATIO = 0.99\n")
    with pytest.raises(MeasurementError, match="missing"):
        model_records.read_parameters(tmp_path)
    (tmp_path / "model_parameters.txt").write_text("CFB_F = 4.3e-15\nCH_RATIO 0.99\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        model_records.read_parameters(tmp_path)
