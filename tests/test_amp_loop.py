# ============================================================================
# test_amp_loop.py  Amplifier loop figures from known responses
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from amp_loop import figures, gain_at
from waveform import MeasurementError

FREQUENCY = numpy.logspace(3, 10, 561)
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "amp_loop.py"


def one_pole(dc_gain, pole):
    return dc_gain / (1 + 1j * FREQUENCY / pole)


def ideal_probe_runs(loop):
    """Probe runs of a loop T closed by an ideal voltage driver, va - vb = 1."""
    load = 1 / (-loop - 1)
    driver = load + 1
    current = numpy.full_like(loop, -1.0)
    return driver, load, current


def test_gain_bandwidth_and_dc_gain_of_a_one_pole_amplifier():
    amplifier = one_pole(1000.0, 800e3)
    loop = 0.5 * amplifier / (1 + 1j * FREQUENCY / 2e9)
    driver, load, current = ideal_probe_runs(loop)
    result = figures(FREQUENCY, driver, load, driver / amplifier, current)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["gbw_mhz"] == pytest.approx(1000 / math.hypot(1, 20e6 / 800e3) * 20, rel=1e-3)
    assert result["unity_mhz"] == pytest.approx(392, rel=0.03)
    assert 70 < result["pm_deg"] < 90


def test_a_second_pole_lowers_the_margin_by_its_phase():
    amplifier = one_pole(1000.0, 800e3)
    fast = figures(FREQUENCY, *swap(amplifier, 5e9))
    slow = figures(FREQUENCY, *swap(amplifier, 5e8))
    assert fast["pm_deg"] - slow["pm_deg"] > 25


def swap(amplifier, second_pole):
    loop = 0.5 * amplifier / (1 + 1j * FREQUENCY / second_pole)
    driver, load, current = ideal_probe_runs(loop)
    return driver, load, driver / amplifier, current


def test_gain_at_rejects_a_frequency_outside_the_sweep():
    with pytest.raises(MeasurementError):
        gain_at(FREQUENCY, one_pole(10.0, 1e6), 1e11)


def test_missing_and_garbled_records_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "amp_v.dat").write_text("1e3 1 0 1 0 1 0 oops\n2e3 1 0 1 0 1 0 1\n")
    (tmp_path / "amp_i.dat").write_text("1e3 -1 0\n2e3 -1 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not a number" in result.stderr
