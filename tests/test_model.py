# ============================================================================
# test_model.py  Real-number model and its measurements
# ============================================================================
import math
import os
import subprocess
import sys

import numpy
import pytest

from model_measure import (coherent_periods, cutoff_hz, dc_gain, integrated_noise_vrms, output_offset_v,
                           read_record, run_model, thd_db, time_model)
from waveform import MeasurementError

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post", "model_measure.py")

BUTTERWORTH_Q = (0.5412, 1.3066)
CODES         = (0, 7, 15)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def parameter_set(f0_hz=20e6, quality=BUTTERWORTH_Q, **overrides):
    """Typical parameters, noise off, with the r10 poles at half the r20 ones."""
    values = {
        "corner": "tt", "netlist": "schematic", "vcm_v": 0.6, "gain": 0.996, "offset_v": 0.0,
        "clip_high_v": 0.9, "clip_low_v": -0.9, "r20_floor_v2hz": 0.0, "r10_floor_v2hz": 0.0,
    }
    for section in (1, 2):
        for range_mhz, scale in ((20, 1.0), (10, 0.5)):
            values[f"s{section}_r{range_mhz}_noise_v2hz"] = 0.0
            for code in CODES:
                values[f"s{section}_r{range_mhz}_c{code:02d}_f0_hz"] = f0_hz * scale
                values[f"s{section}_r{range_mhz}_c{code:02d}_q"] = quality[section - 1]
    values.update(overrides)
    return values


def write_params(folder, name, values, extra=""):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value!r}\n" if isinstance(value, float) else f"{key} {value}\n")
        handle.write(extra)
    return path


def response(frequency, f0_hz, quality):
    s = 1j * numpy.asarray(frequency) / f0_hz
    return 1 / (s * s + s / quality + 1)


def analytic_cutoff(f0_hz, quality):
    # half-power point of the cascade by bisection
    low, high = 0.5 * f0_hz, 2 * f0_hz
    for _ in range(100):
        middle = 0.5 * (low + high)
        power = abs(response(middle, f0_hz, quality[0]) * response(middle, f0_hz, quality[1])) ** 2
        low, high = (middle, high) if power > 0.5 else (low, middle)
    return low


def band_integral(power, low_hz=1e3, high_hz=20e6):
    frequency = numpy.linspace(low_hz, high_hz, 200001)
    return numpy.trapezoid(power(frequency), frequency)


# ----------------------------------------------------------------------------
# Poles, gain and interpolation
# ----------------------------------------------------------------------------
def test_butterworth_cascade_cutoff(work):
    params = write_params(work, "butterworth.txt", parameter_set())
    samples, step = run_model(params, "impulse", 0, 7, work_folder=work)
    expected = analytic_cutoff(20e6, BUTTERWORTH_Q)
    assert expected == pytest.approx(20e6, rel=1e-4)
    assert cutoff_hz(samples, step) == pytest.approx(expected, rel=0.002)


def test_half_the_poles_halve_the_cutoff(work):
    params = write_params(work, "ranges.txt", parameter_set())
    wide = cutoff_hz(*run_model(params, "impulse", 0, 7, work_folder=work))
    narrow = cutoff_hz(*run_model(params, "impulse", 1, 7, work_folder=work))
    assert narrow / wide == pytest.approx(0.5, rel=0.002)


@pytest.mark.parametrize("gain", [0.996, -0.996])
def test_gain_and_offset_keep_their_sign(work, gain):
    params = write_params(work, f"gain_{gain}.txt", parameter_set(gain=gain, offset_v=0.7e-3))
    samples, step = run_model(params, "impulse", 0, 7, work_folder=work)
    assert dc_gain(samples, step) == pytest.approx(gain, rel=1e-6)
    still, _ = run_model(params, "dc", 0, 7, amplitude=0.0, work_folder=work)
    assert output_offset_v(still) == pytest.approx(gain * 0.7e-3, rel=1e-6)


def test_codes_between_fits_follow_the_bank_units(work):
    # 1/f0 linear in 17 + code, Q linear in code, a kink at code 7
    k = 24 * 20e6
    quality = {1: (0.52, 0.5412, 0.56), 2: (1.25, 1.3066, 1.40)}
    fitted = parameter_set()
    for section in (1, 2):
        for code, q in zip(CODES, quality[section]):
            fitted[f"s{section}_r20_c{code:02d}_f0_hz"] = k / (17 + code)
            fitted[f"s{section}_r20_c{code:02d}_q"] = q
    fitted_file = write_params(work, "fitted.txt", fitted)

    for code, low, high in ((3, 0, 1), (11, 1, 2)):
        weight = (code - CODES[low]) / (CODES[high] - CODES[low])
        between = [quality[s][low] + weight * (quality[s][high] - quality[s][low]) for s in (1, 2)]
        flat_file = write_params(work, f"flat_{code}.txt", parameter_set(k / (17 + code), between))
        interpolated, step = run_model(fitted_file, "impulse", 0, code, work_folder=work)
        flat, _ = run_model(flat_file, "impulse", 0, code, work_folder=work)
        assert numpy.allclose(interpolated, flat, rtol=1e-9, atol=1e-15 * numpy.max(flat))
    assert cutoff_hz(interpolated, step) == pytest.approx(analytic_cutoff(k / 28, between), rel=0.002)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_section_noise_is_shaped_by_the_sections(work):
    gain, density, floor = 0.996, 1e-16, 2e-17
    first = write_params(work, "noise_s1.txt", parameter_set(s1_r20_noise_v2hz=density))
    samples, step = run_model(first, "noise", 0, 7, seed=11, work_folder=work)
    cascade = band_integral(lambda f: abs(response(f, 20e6, 0.5412) * response(f, 20e6, 1.3066)) ** 2)
    expected = math.sqrt(gain ** 2 * density * cascade)
    assert integrated_noise_vrms(samples, step, 1e3, 20e6) == pytest.approx(expected, rel=0.10)

    second = write_params(work, "noise_s2.txt", parameter_set(s2_r20_noise_v2hz=density, r20_floor_v2hz=floor))
    samples, step = run_model(second, "noise", 0, 7, seed=12, work_folder=work)
    alone = band_integral(lambda f: abs(response(f, 20e6, 1.3066)) ** 2)
    expected = math.sqrt(gain ** 2 * density * alone + floor * (20e6 - 1e3))
    assert integrated_noise_vrms(samples, step, 1e3, 20e6) == pytest.approx(expected, rel=0.10)


def test_seed_sets_the_noise(work):
    params = write_params(work, "seeded.txt", parameter_set(s1_r20_noise_v2hz=1e-16))
    one, _ = run_model(params, "noise", 0, 7, steps=64, seed=1, work_folder=work)
    again, _ = run_model(params, "noise", 0, 7, steps=64, seed=1, work_folder=work)
    other, _ = run_model(params, "noise", 0, 7, steps=64, seed=2, work_folder=work)
    quiet, _ = run_model(params, "dc", 0, 7, steps=64, work_folder=work)
    assert numpy.array_equal(one, again)
    assert not numpy.allclose(one, other)
    assert numpy.all(quiet == 0.0)


def test_welch_density_of_white_noise():
    step, sigma = 1e-9, 1e-3
    samples = numpy.random.default_rng(5).normal(0.0, sigma, 1 << 17)
    # one-sided density 2 sigma^2 T
    expected = math.sqrt(2 * sigma ** 2 * step * (20e6 - 1e3))
    assert integrated_noise_vrms(samples, step, 1e3, 20e6) == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
def clipped_sine_thd(amplitude, level, count=9):
    angle = math.asin(level / amplitude)
    fundamental = amplitude / math.pi * (2 * angle + math.sin(2 * angle))
    odd = [4 / math.pi * (amplitude / 2 * (math.sin((n - 1) * angle) / (n - 1) - math.sin((n + 1) * angle) / (n + 1))
                          + level * math.cos(n * angle) / n) for n in range(3, count + 1, 2)]
    return 20 * math.log10(math.sqrt(sum(b * b for b in odd)) / fundamental)


def test_thd_of_a_hard_clipped_tone(work):
    params = write_params(work, "clip.txt", parameter_set(gain=1.0, clip_high_v=0.3, clip_low_v=-0.3))
    samples, step = run_model(params, "tone", 0, 7, amplitude=0.4, frequency=1e6, work_folder=work)
    peak = 0.4 * abs(response(1e6, 20e6, 0.5412) * response(1e6, 20e6, 1.3066))
    assert thd_db(samples, step, 1e6) == pytest.approx(clipped_sine_thd(peak, 0.3), abs=0.05)


def test_thd_below_clipping(work):
    params = write_params(work, "linear.txt", parameter_set())
    samples, step = run_model(params, "tone", 0, 7, amplitude=0.3, frequency=1e6, work_folder=work)
    assert thd_db(samples, step, 1e6) < -100


def test_thd_needs_whole_periods():
    assert coherent_periods(1000.0, 10000) == 10
    assert coherent_periods(1000 / 3, 9800) == 27
    with pytest.raises(MeasurementError, match="whole periods"):
        coherent_periods(1000 / 3 + 1e-3, 10000)


# ----------------------------------------------------------------------------
# Measures alone
# ----------------------------------------------------------------------------
def test_cutoff_of_a_first_order_section():
    pole = 0.9
    samples = (1 - pole) * pole ** numpy.arange(4096)
    # |H|^2 = (1-a)^2 / (1 - 2a cos w + a^2) is half at this angle
    angle = math.acos((1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole))
    assert cutoff_hz(samples, 1e-9) == pytest.approx(angle / (2 * math.pi * 1e-9), rel=1e-4)
    assert dc_gain(samples, 1e-9) == pytest.approx(1.0, rel=1e-9)


def test_cutoff_refuses_a_response_that_has_not_decayed():
    with pytest.raises(MeasurementError, match="not decayed"):
        cutoff_hz(0.999 ** numpy.arange(1000), 1e-9)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("step_s 1e-9\n0.1\nabc\n", "not a number"),
    ("0.1\n0.2\n", "step_s"),
    ("step_s 1e-9\n0.1\n", "1 samples, expected 2"),
])
def test_record_reader_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "record.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_record(str(path), 2)


# ----------------------------------------------------------------------------
# Parameter file checks
# ----------------------------------------------------------------------------
def without(key):
    values = parameter_set()
    del values[key]
    return values


@pytest.mark.parametrize("values, extra, message", [
    (without("gain"), "", "missing key 'gain'"),
    (without("s2_r10_c15_q"), "", "missing key 's2_r10_c15_q'"),
    (parameter_set(), "gian 0.996\n", "unknown key 'gian'"),
    (parameter_set(offset_v="0.5m"), "", "key 'offset_v' has value '0.5m', not a number"),
    (parameter_set(), "gain 1.0\n", "key 'gain' is given twice"),
    (parameter_set(netlist="layout"), "", "key 'netlist' is 'layout'"),
    (parameter_set(clip_low_v=0.9, clip_high_v=-0.9), "", "clip_low_v 0.9 is not below clip_high_v -0.9"),
    (parameter_set(s1_r10_noise_v2hz=-1e-16), "", "density 's1_r10_noise_v2hz' is negative"),
    (parameter_set(s1_r20_c07_q=0.0), "", "'s1_r20_c07_q' is 0, must be above 0"),
])
def test_bad_parameter_files_stop_the_model(work, values, extra, message):
    params = write_params(work, "bad.txt", values, extra)
    with pytest.raises(MeasurementError, match=message):
        run_model(params, "impulse", 0, 7, steps=16, work_folder=work)


def test_command_line_fails_on_a_garbled_file(work):
    params = write_params(work, "garbled.txt", parameter_set(gain="0.99.6"))
    result = subprocess.run([sys.executable, SCRIPT, "cutoff", params, "0", "7", "--work", work],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "key 'gain' has value '0.99.6'" in result.stderr


def test_command_line_prints_the_cutoff_and_times_a_run(work):
    params = write_params(work, "command.txt", parameter_set())
    result = subprocess.run([sys.executable, SCRIPT, "cutoff", params, "1", "7", "--work", work],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(analytic_cutoff(10e6, BUTTERWORTH_Q), rel=0.002)
    assert time_model(params, 1000, work) > 0
