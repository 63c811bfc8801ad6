# ============================================================================
# test_waveform_measures.py  THD, settling and the wrdata reader
# ============================================================================
import math

import numpy
import pytest

from settling import settling_time
from thd import harmonics, thd_db
from waveform import MeasurementError, read_columns


def sine_record(fundamental=2e6, step=0.5e-9, periods=8, second=0.01, third=0.005):
    time = numpy.arange(0, periods / fundamental, step)
    phase = 2 * math.pi * fundamental * time
    signal = 0.3 * (numpy.sin(phase) + second * numpy.sin(2 * phase + 0.3) + third * numpy.sin(3 * phase - 1.1))
    return time, signal


def test_thd_of_known_harmonics():
    time, signal = sine_record()
    amplitudes = harmonics(time, signal, 2e6, 4, 9)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-3)
    assert thd_db(amplitudes) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.05)


def test_thd_tells_a_doubled_harmonic():
    time, signal = sine_record(second=0.02)
    assert thd_db(harmonics(time, signal, 2e6, 4, 9)) == pytest.approx(20 * math.log10(math.hypot(0.02, 0.005)), abs=0.05)


def test_thd_refuses_a_short_record():
    time, signal = sine_record(periods=3)
    with pytest.raises(MeasurementError):
        harmonics(time, signal, 2e6, 4, 9)


def test_thd_refuses_uneven_sampling():
    time, signal = sine_record()
    time[10] += 0.2e-9
    with pytest.raises(MeasurementError):
        harmonics(time, signal, 2e6, 4, 9)


def test_settling_of_an_exponential():
    time = numpy.linspace(0, 10e-6, 10001)
    signal = 0.6 - 0.6 * numpy.exp(-time / 0.5e-6)
    seconds, final = settling_time(time, signal, 0.010, final_span=0.5e-6)
    # 0.6 exp(-t/tau) = 10 mV at t = tau ln 60
    assert seconds == pytest.approx(0.5e-6 * math.log(60), rel=0.01)
    assert final == pytest.approx(0.6, abs=1e-6)


def test_settling_counts_from_the_start_time():
    time = numpy.linspace(0, 3e-6, 3001)
    signal = numpy.where(time < 1.5e-6, 0.6, 0.6 + 0.05 * numpy.exp(-(time - 1.5e-6) / 20e-9))
    seconds, _ = settling_time(time, signal, 0.005, start=1.5e-6, final_span=100e-9)
    assert seconds == pytest.approx(20e-9 * math.log(10), rel=0.05)


def test_settling_fails_when_still_moving():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, numpy.sin(2 * math.pi * 5e6 * time), 0.001, final_span=0.1e-6)


def test_reader_reads_complex_columns(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1e3 1.0 2.0 1e3 3.0 4.0\n 2e3 5.0 6.0 2e3 7.0 8.0\n")
    scale, (first, second) = read_columns(str(path), 2, True)
    assert list(scale) == [1e3, 2e3]
    assert first[1] == 5 + 6j and second[0] == 3 + 4j


@pytest.mark.parametrize("text", ["", "1e3 1.0\n", "1e3 x 2.0\n2e3 1 2\n", "1e3 nan\n2e3 1\n", "2e3 1\n1e3 1\n"])
def test_reader_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(str(path), 1)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(str(tmp_path / "absent.dat"), 1)
