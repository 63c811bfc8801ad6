# ============================================================================
# test_model_extras.py  Swing at the THD limit and the transistor THD reader
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from model_extras import swing_at_limit, transistor_thd
from waveform import MeasurementError


def test_swing_at_limit_interpolates_in_log_amplitude():
    assert swing_at_limit([0.5, 1.0], [-60, -40], -50) == pytest.approx(2 * 0.5 ** 0.5, rel=1e-12)


def test_swing_at_limit_takes_the_first_crossing():
    assert swing_at_limit([0.4, 0.8, 1.0, 1.2], [-300, -50, -30, -20], -46) < 2 * 1.0


def test_swing_at_limit_without_crossing_fails():
    with pytest.raises(MeasurementError):
        swing_at_limit([0.4, 0.8], [-300, -200], -46)


def test_transistor_thd_reads_the_tt_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt vdd=1.08,-88.343,dB,schematic\n"
                    "thd_stretch,tt vdd=1.08,-88.343,dB,schematic\n")
    assert transistor_thd(str(path)) == pytest.approx(-88.343)


def test_transistor_thd_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_thd(str(tmp_path / "none.csv"))
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt vdd=1.08,nan?,dB,schematic\n")
    with pytest.raises(MeasurementError):
        transistor_thd(str(path))
