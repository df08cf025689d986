import numpy as np
import pytest

import readout
from waveform import MeasurementError


def test_straight_response_is_unclipped_to_the_top():
    print("readout: a straight line is unclipped over every read")
    outputs = 0.4 + 0.15 * readout.CHARGES_FC
    charge, departure = readout.unclipped_charge(readout.CHARGES_FC, outputs)
    assert charge == pytest.approx(6.5)
    assert np.max(np.abs(departure)) < 1e-12


def test_clip_is_found_between_reads():
    print("readout: a response clipped at 1.0 V leaves its line by 2 % where expected")
    outputs = np.minimum(0.4 + 0.15 * readout.CHARGES_FC, 1.0)
    charge, _ = readout.unclipped_charge(readout.CHARGES_FC, outputs)
    # 3.5 fC is on the line, 5 fC reads 1.0 V against 1.15 V (14.3 % low)
    assert charge == pytest.approx(3.5 + 1.5 * 0.02 / (0.15 / 0.675), rel=1e-6)
    assert 3.5 < charge < 5.0


def test_earlier_clip_gives_smaller_range_in_both_orders():
    print("readout: the lower clip level gives the smaller range, whichever is passed first")
    low = np.minimum(0.4 + 0.15 * readout.CHARGES_FC, 0.9)
    high = np.minimum(0.4 + 0.15 * readout.CHARGES_FC, 1.2)
    ranges = [readout.unclipped_charge(readout.CHARGES_FC, outputs)[0] for outputs in (low, high)]
    assert ranges[0] < ranges[1]
    ranges_reversed = [readout.unclipped_charge(readout.CHARGES_FC, outputs)[0] for outputs in (high, low)]
    assert ranges_reversed[1] < ranges_reversed[0]


def test_falling_response_fails():
    print("readout: a response that falls must fail")
    with pytest.raises(MeasurementError, match="does not rise"):
        readout.unclipped_charge(readout.CHARGES_FC, 1.5 - 0.15 * readout.CHARGES_FC)


def test_reads_file_round_trip(tmp_path):
    print("readout: ngspice's print lines are read back")
    path = tmp_path / "reads.txt"
    path.write_text("".join(f"out_{k} = {0.4 + 0.1 * k:.6e}\n" for k in range(1, 6)))
    assert readout.read_reads(path) == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9])


def test_missing_read_fails(tmp_path):
    print("readout: a file without out_5 must fail")
    path = tmp_path / "reads.txt"
    path.write_text("".join(f"out_{k} = 0.5\n" for k in range(1, 5)))
    with pytest.raises(MeasurementError, match="expected out_1"):
        readout.read_reads(path)


def test_garbled_and_missing_files_fail(tmp_path):
    print("readout: a garbled line or a missing file must fail")
    path = tmp_path / "reads.txt"
    path.write_text("out_1 = 0.5\nout_2 = abc\n")
    with pytest.raises(MeasurementError):
        readout.read_reads(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        readout.read_reads(tmp_path / "absent.txt")
