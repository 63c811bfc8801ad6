# ============================================================================
# test_model_fit.py  Fit of the model parameters from block runs
# ============================================================================
import math

import numpy
import pytest

import model_fit
from model_fit import (cascade_cutoff, clip_levels, fit_section, integrated_density, interpolated,
                       parameter_keys, section_noise, section_response, write_parameters)
from waveform import MeasurementError

FREQUENCY = numpy.logspace(5, 8, 121)


def extra_pole(frequency, pole_hz):
    return 1 / (1 + 1j * numpy.asarray(frequency) / pole_hz)


# ----------------------------------------------------------------------------
# Second-order sections
# ----------------------------------------------------------------------------
def test_known_section():
    record = section_response(FREQUENCY, 21.3e6, 1.307, gain=0.998)
    result = fit_section(FREQUENCY, record, 20e6)
    assert result["f0_hz"] == pytest.approx(21.3e6, rel=1e-9)
    assert result["q"] == pytest.approx(1.307, rel=1e-9)
    assert result["gain"] == pytest.approx(0.998, rel=1e-9)


def test_factor_of_two_in_frequency():
    low = fit_section(FREQUENCY, section_response(FREQUENCY, 10e6, 0.541), 10e6)
    high = fit_section(FREQUENCY, section_response(FREQUENCY, 20e6, 0.541), 20e6)
    assert high["f0_hz"] / low["f0_hz"] == pytest.approx(2, rel=1e-9)


def test_swapped_sign_reads_negative_gain():
    result = fit_section(FREQUENCY, -section_response(FREQUENCY, 20e6, 1.307), 20e6)
    assert result["gain"] == pytest.approx(-1, rel=1e-9)


def test_far_pole_moves_the_fit_little():
    record = section_response(FREQUENCY, 20e6, 1.307) * extra_pole(FREQUENCY, 800e6)
    result = fit_section(FREQUENCY, record, 20e6)
    assert result["f0_hz"] == pytest.approx(20e6, rel=0.01)
    assert result["q"] == pytest.approx(1.307, rel=0.05)


def test_high_pass_record_fails():
    s = 1j * FREQUENCY / 20e6
    with pytest.raises(MeasurementError):
        fit_section(FREQUENCY, s * s / (s * s + s / 0.7 + 1), 20e6)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasurementError):
        fit_section(FREQUENCY[:5], section_response(FREQUENCY[:5], 20e6, 1.0), 20e6)
    record = section_response(FREQUENCY, 20e6, 1.0)
    record[40] = numpy.nan
    with pytest.raises(MeasurementError):
        fit_section(FREQUENCY, record, 20e6)


def test_butterworth_cascade_cutoff():
    pair = [(20e6, 1 / (2 * math.cos(math.pi / 8))), (20e6, 1 / (2 * math.cos(3 * math.pi / 8)))]
    three_db = (10 ** 0.3 - 1) ** (1 / 8)
    assert cascade_cutoff(pair) == pytest.approx(20e6 * three_db, rel=1e-6)
    assert cascade_cutoff([(f0 / 2, q) for f0, q in pair]) == pytest.approx(10e6 * three_db, rel=1e-6)


def test_unit_weight_interpolation():
    points = {code: {"f0_hz": 480e6 / (17 + code), "q": 1.3 + 0.001 * code} for code in (0, 7, 15)}
    f0_hz, q = interpolated(points, 3)
    assert f0_hz == pytest.approx(480e6 / 20, rel=1e-12)
    assert q == pytest.approx(1.303, rel=1e-12)
    with pytest.raises(MeasurementError):
        interpolated(points, 16)


# ----------------------------------------------------------------------------
# Noise and clipping
# ----------------------------------------------------------------------------
def test_section_noise_split():
    first, second = section_noise(2e-16 * 0.81, 2e-16 * 0.81 * 1.21 + 3e-16 * 1.21, 0.9, 1.1)
    assert first == pytest.approx(2e-16, rel=1e-12)
    assert second == pytest.approx(3e-16, rel=1e-12)
    with pytest.raises(MeasurementError):
        section_noise(1e-16, 0.5e-16, 1.0, 1.0)


def test_integrated_white_density():
    frequency = numpy.logspace(3, 9, 121)
    total = integrated_density(frequency, numpy.full(frequency.shape, 1e-16), 1e3, 20e6)
    assert total == pytest.approx(1e-16 * (20e6 - 1e3), rel=1e-9)
    with pytest.raises(MeasurementError):
        integrated_density(frequency, numpy.full(frequency.shape, 1e-16), 100, 20e6)


def test_clip_levels_both_orders():
    inputs = [-1.6, -1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 1.2, 1.6]
    outputs = [-1.05, -1.04, -0.8, -0.4, 0.0, 0.4, 0.8, 1.10, 1.11]
    assert clip_levels(inputs, outputs) == (1.11, -1.05)
    assert clip_levels(inputs[::-1], outputs[::-1]) == (1.11, -1.05)


def test_clip_levels_without_compression_fails():
    inputs = [-1.6, -1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 1.2, 1.6]
    with pytest.raises(MeasurementError):
        clip_levels(inputs, inputs)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    values = {key: 1.0 for key in parameter_keys()}
    values.update(corner="tt", netlist="extracted")
    path = tmp_path / "tt.params"
    write_parameters(path, values)
    lines = dict(line.split() for line in path.read_text().splitlines())
    assert lines["corner"] == "tt" and lines["netlist"] == "extracted"
    assert float(lines["s2_r10_c15_q"]) == 1.0
    assert len(lines) == len(parameter_keys())


def test_parameter_file_missing_key_fails(tmp_path):
    values = {key: 1.0 for key in parameter_keys()}
    del values["clip_low_v"]
    with pytest.raises(MeasurementError):
        write_parameters(tmp_path / "bad.params", values)


def test_fitted_noise_recovers_known_densities():
    first, second = (19e6, 0.55, 1.0), (20e6, 1.31, 0.996)
    frequency = numpy.logspace(5, 8.6, 73)
    middle = 4e-16 * numpy.abs(section_response(frequency, *first)) ** 2
    output = (middle * 1e0 + 6e-16) * numpy.abs(section_response(frequency, *second)) ** 2 + 5e-17 * (frequency >= 60e6)
    noise_one, noise_two, floor = model_fit.fitted_noise((frequency, middle), (frequency, output), first, second, 60e6)
    assert noise_one == pytest.approx(4e-16, rel=1e-6)
    assert noise_two == pytest.approx(6e-16, rel=1e-6)
    assert floor == pytest.approx(5e-17, rel=1e-6)


def test_fitted_noise_rejects_a_garbled_record():
    frequency = numpy.logspace(5, 8, 31)
    density = numpy.full(frequency.shape, 1e-16)
    density[3] = -1
    with pytest.raises(MeasurementError):
        model_fit.fitted_noise((frequency, density), (frequency, density), (20e6, 0.5, 1), (20e6, 1.3, 1), 60e6)
