# ============================================================================
# test_shape.py  Butterworth deviation of the ac records
# ============================================================================
import math
import os
import subprocess
import sys

import numpy
import pytest

from shape import deviation
from waveform import MeasurementError

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post", "shape.py")
FREQUENCY = numpy.logspace(5, 9, 401)
LOW_Q = 1 / (2 * math.cos(math.pi / 8))
HIGH_Q = 1 / (2 * math.cos(3 * math.pi / 8))


def cascade_db(pole, high_q_scale=1.0, low_q_scale=1.0, gain=1.0, frequency=FREQUENCY):
    s = 1j * frequency / pole
    response = gain / ((s * s + s / (LOW_Q * low_q_scale) + 1) * (s * s + s / (HIGH_Q * high_q_scale) + 1))
    return 20 * numpy.log10(numpy.abs(response))


def write_record(path, frequency, gain_db):
    with open(path, "w") as handle:
        for point, level in zip(frequency, gain_db):
            handle.write(f" {point:.10e} {level:.10e} \n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pole", [10e6, 13.3e6, 20e6])
def test_butterworth_reads_zero(pole):
    value, corner, _ = deviation(FREQUENCY, cascade_db(pole, gain=0.95))
    assert value < 0.002
    assert corner == pytest.approx(pole, rel=1e-4)


# Expected figures come from a 200001-point evaluation of the same cascade
# up to 1.5 times its exact half-power frequency.
@pytest.mark.parametrize("pole", [10e6, 20e6])
def test_high_q_three_percent_high(pole):
    value, corner, where = deviation(FREQUENCY, cascade_db(pole, high_q_scale=1.03))
    assert HIGH_Q == pytest.approx(1.3066, abs=1e-4)
    assert value == pytest.approx(0.3698, abs=0.003)
    assert where == pytest.approx(1.5 * corner, rel=1e-9)
    assert corner == pytest.approx(1.01445 * pole, rel=2e-4)


def test_high_q_three_percent_low_reads_its_own_figure():
    value, _, _ = deviation(FREQUENCY, cascade_db(20e6, high_q_scale=0.97))
    assert value == pytest.approx(0.3951, abs=0.003)


def test_low_q_section_weighs_less():
    value, corner, _ = deviation(FREQUENCY, cascade_db(20e6, low_q_scale=1.03))
    assert LOW_Q == pytest.approx(0.5412, abs=1e-4)
    assert value == pytest.approx(0.2718, abs=0.003)
    assert corner == pytest.approx(1.01447 * 20e6, rel=2e-4)


def test_record_must_reach_one_and_a_half_cutoffs():
    frequency = numpy.logspace(5, math.log10(25e6), 200)
    with pytest.raises(MeasurementError):
        deviation(frequency, cascade_db(20e6, frequency=frequency))


def test_record_must_cross_half_power():
    with pytest.raises(MeasurementError):
        deviation(FREQUENCY, numpy.zeros(len(FREQUENCY)))


# ----------------------------------------------------------------------------
# Script on records in a folder
# ----------------------------------------------------------------------------
def test_script_prints_both_ranges(tmp_path):
    write_record(tmp_path / "ac_response_20.dat", FREQUENCY, cascade_db(20e6, high_q_scale=1.03))
    write_record(tmp_path / "ac_response_10.dat", FREQUENCY, cascade_db(10e6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["shape20_db"]) == pytest.approx(0.3698, abs=0.003)
    assert float(figures["shape10_db"]) < 0.002


def test_script_fails_on_a_missing_record(tmp_path):
    write_record(tmp_path / "ac_response_20.dat", FREQUENCY, cascade_db(20e6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ac_response_10.dat: missing" in result.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    write_record(tmp_path / "ac_response_20.dat", FREQUENCY, cascade_db(20e6))
    text = (tmp_path / "ac_response_20.dat").read_text().splitlines()
    text[150] = " 3.16e+06 -0.01 garbage"
    (tmp_path / "ac_response_10.dat").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ac_response_10.dat:151" in result.stderr


def test_script_fails_without_its_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
