# ============================================================================
# model_fit.py  Parameters of the Addaf model from block runs
# ============================================================================
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasurementError

RANGES = (20, 10)
SECTIONS = (1, 2)
CODES = (0, 7, 15)
FIXED_UNITS = 17

# Fit window against the section's own pole, wide enough to pin Q and short
# of the amplifier's own poles above it
FIT_LOW = 0.02
FIT_HIGH = 1.5
MISFIT   = 0.1


# ----------------------------------------------------------------------------
# Second-order section
# ----------------------------------------------------------------------------
def fit_section(frequency, response, pole_guess):
    """Gain, pole frequency and Q of K w0^2 / (s^2 + s w0/Q + w0^2).

    1/H = c - a w^2 + j b w is linear in a, b and c, so the fit is a linear
    least-squares one on the reciprocal, over FIT_LOW to FIT_HIGH times the
    pole guess.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 10:
        raise MeasurementError("section record is too short or uneven")
    if not numpy.all(numpy.isfinite(response)) or numpy.any(response == 0):
        raise MeasurementError("section record holds a zero or a non-finite value")
    window = (frequency >= FIT_LOW * pole_guess) & (frequency <= FIT_HIGH * pole_guess)
    if numpy.count_nonzero(window) < 10:
        raise MeasurementError(f"fewer than 10 points between {FIT_LOW * pole_guess:.4g} Hz "
                               f"and {FIT_HIGH * pole_guess:.4g} Hz")
    # Frequency against the guess, so the columns are of one scale
    omega = frequency[window] / pole_guess
    inverse = 1 / response[window]

    # Weight each point by |H| so the fit is relative to the response
    weight = numpy.abs(response[window])
    rows = numpy.concatenate([
        numpy.column_stack([numpy.ones_like(omega), -omega ** 2, numpy.zeros_like(omega)]),
        numpy.column_stack([numpy.zeros_like(omega), numpy.zeros_like(omega), omega]),
    ])
    target = numpy.concatenate([inverse.real, inverse.imag])
    scale = numpy.concatenate([weight, weight])
    solution, *_ = numpy.linalg.lstsq(rows * scale[:, None], target * scale, rcond=None)
    c, a, b = solution
    if c == 0 or a / c <= 0 or b / c <= 0:
        raise MeasurementError(f"record is no low-pass second-order section (a {a:.3g}, b {b:.3g}, c {c:.3g})")
    pole = math.sqrt(c / a)
    result = {"gain": 1 / c, "f0_hz": pole * pole_guess, "q": pole * a / b}
    misfit = numpy.max(numpy.abs(section_response(frequency[window], result["f0_hz"], result["q"], result["gain"])
                                 / response[window] - 1))
    if misfit > MISFIT:
        raise MeasurementError(f"record departs from the fitted section by {100 * misfit:.1f} %")
    result["misfit"] = float(misfit)
    return result


def section_response(frequency, f0_hz, q, gain=1.0):
    s = 1j * numpy.asarray(frequency) / f0_hz
    return gain / (s * s + s / q + 1)


def interpolated(points, code):
    """f0 and Q at a code, from the fitted codes by the banks' unit weights.

    With u = 17 + code units, 1/f0 and Q are linear in u on each segment.
    """
    if not 0 <= code <= 15:
        raise MeasurementError(f"code {code} is outside 0 to 15")
    lower, upper = (0, 7) if code <= 7 else (7, 15)
    share = (code - lower) / (upper - lower)
    inverse = (1 - share) / points[lower]["f0_hz"] + share / points[upper]["f0_hz"]
    q = (1 - share) * points[lower]["q"] + share * points[upper]["q"]
    return 1 / inverse, q


def cascade_cutoff(sections, gain_reference=1e3):
    """-3 dB frequency of a cascade of unit-gain sections given as (f0, Q)."""
    def level(frequency):
        total = 1.0
        for f0_hz, q in sections:
            total *= abs(section_response(frequency, f0_hz, q))
        return 20 * math.log10(total)

    reference = level(gain_reference)
    low, high = gain_reference, 10 * max(f0 for f0, _ in sections)
    if level(high) - reference > -3:
        raise MeasurementError("cascade does not fall by 3 dB")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if level(middle) - reference > -3:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Noise and clipping
# ----------------------------------------------------------------------------
def density_at(frequency, density, point):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if point < frequency[0] or point > frequency[-1]:
        raise MeasurementError(f"noise record does not reach {point:.4g} Hz")
    if numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise MeasurementError("noise record holds a negative or non-finite density")
    return float(numpy.exp(numpy.interp(math.log(point), numpy.log(frequency), numpy.log(density))))


def fitted_noise(middle, output, first, second, floor_from):
    """Input-referred densities of both sections and the output floor, fitted to the spectra.

    middle and output are (frequency, density in V^2/Hz) at the section 1
    and filter outputs; first and second are the sections' (f0, Q, gain).
    Section 1's density is fitted on its own output; the output's record is
    then fitted with section 2's density and, above floor_from, a flat floor.
    Each fit is least squares on the ratio to the record.
    """
    frequency, density = (numpy.asarray(part, dtype=float) for part in middle)
    shape = numpy.abs(section_response(frequency, *first)) ** 2
    if numpy.any(density <= 0) or not numpy.all(numpy.isfinite(density)):
        raise MeasurementError("section 1 noise record holds a non-positive or non-finite density")
    ratio = shape / density
    noise_one = float(numpy.sum(ratio) / numpy.sum(ratio ** 2))

    frequency, density = (numpy.asarray(part, dtype=float) for part in output)
    if numpy.any(density <= 0) or not numpy.all(numpy.isfinite(density)):
        raise MeasurementError("output noise record holds a non-positive or non-finite density")
    first_shape = numpy.abs(section_response(frequency, *first)) ** 2
    second_shape = numpy.abs(section_response(frequency, *second)) ** 2
    carried = noise_one * first_shape * second_shape
    columns = numpy.column_stack([second_shape, (frequency >= floor_from).astype(float)]) / density[:, None]
    solution, *_ = numpy.linalg.lstsq(columns, 1 - carried / density, rcond=None)
    noise_two, floor = (float(value) for value in solution)
    if noise_one <= 0 or noise_two <= 0:
        raise MeasurementError(f"noise fit gave a non-positive density ({noise_one:.3g}, {noise_two:.3g})")
    return noise_one, noise_two, max(floor, 0.0)


def section_noise(middle_density, output_density, first_gain, second_gain):
    """Input-referred densities of both sections from the densities at a passband point.

    middle_density and output_density are V^2/Hz at the section 1 and filter
    outputs, first_gain and second_gain the sections' magnitudes there.
    """
    first = middle_density / first_gain ** 2
    own = output_density - middle_density * second_gain ** 2
    if own < 0:
        raise MeasurementError("output noise is below the carried noise of section 1")
    return first, own / second_gain ** 2


def clip_levels(inputs, outputs):
    """Output limits from a swept transfer, the outputs reached at the largest inputs.

    The sweep must reach compression on both sides, so the slope over the
    outer 30 % of each side must be less than half the slope about zero.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or not numpy.all(numpy.isfinite(inputs)) or not numpy.all(numpy.isfinite(outputs)):
        raise MeasurementError("transfer record is uneven or holds a non-finite value")
    if inputs.size < 5 or inputs.min() >= 0 or inputs.max() <= 0:
        raise MeasurementError("transfer record must hold at least five points on both sides of zero")
    reach = min(-inputs.min(), inputs.max())
    parts = {"middle": numpy.abs(inputs) <= 0.25 * reach,
             "high": inputs >= 0.7 * inputs.max(),
             "low": inputs <= 0.7 * inputs.min()}
    slopes = {}
    for name, part in parts.items():
        if numpy.count_nonzero(part) < 2 or numpy.ptp(inputs[part]) == 0:
            raise MeasurementError(f"transfer record holds too few points in its {name} part")
        slopes[name] = numpy.polyfit(inputs[part], outputs[part], 1)[0]
    if slopes["middle"] <= 0:
        raise MeasurementError(f"small-signal slope {slopes['middle']:.3g} is not positive")
    if slopes["high"] > slopes["middle"] / 2 or slopes["low"] > slopes["middle"] / 2:
        raise MeasurementError("transfer record does not reach compression on both sides")
    return float(outputs.max()), float(outputs.min())


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def section_key(section, band, code, name):
    return f"s{section}_r{band}_c{code:02d}_{name}"


def parameter_keys():
    keys = ["corner", "netlist", "vcm_v", "gain", "offset_v", "clip_high_v", "clip_low_v",
            "r20_floor_v2hz", "r10_floor_v2hz"]
    keys += [f"s{section}_r{band}_noise_v2hz" for band in RANGES for section in SECTIONS]
    keys += [section_key(section, band, code, name)
             for section in SECTIONS for band in RANGES for code in CODES for name in ("f0_hz", "q")]
    return keys


def write_parameters(path, values):
    keys = parameter_keys()
    missing = [key for key in keys if key not in values]
    extra = [key for key in values if key not in keys]
    if missing or extra:
        raise MeasurementError(f"parameters missing {missing}, unknown {extra}")
    with open(path, "w") as handle:
        for key in keys:
            value = values[key]
            text = value if isinstance(value, str) else f"{value:.9e}"
            handle.write(f"{key:<20} {text}\n")


def integrated_density(frequency, density, low, high):
    """Integral of a density over low to high, trapezoids on the log-log record."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasurementError(f"noise record spans {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"not {low:.4g} Hz to {high:.4g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = numpy.concatenate(([low], inside, [high]))
    values = numpy.array([density_at(frequency, density, point) for point in grid])
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid)))
