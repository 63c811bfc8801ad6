# ============================================================================
# shape.py  Deviation of the response from a Butterworth magnitude
# ============================================================================
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasurementError, read_columns, run, signoff_dir

REFERENCE = 100e3
SPAN = 1.5
ORDER = 4
BANDS = (20, 10)

# The cutoff of the Butterworth formula is its half-power point, 0.0103 dB
# below the -3 dB level that the ac bench reads, so the same is read here.
HALF_POWER_DB = -10 * math.log10(2)


def butterworth_db(frequency, cutoff, order=ORDER):
    return -10 * numpy.log10(1 + (numpy.asarray(frequency) / cutoff) ** (2 * order))


def check_span(frequency, point):
    if point < frequency[0] * (1 - 1e-9) or point > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"record spans {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"{point:.4g} Hz is outside")


def level_at(frequency, gain_db, point):
    """Gain at point, linear in log frequency between the record's samples."""
    check_span(frequency, point)
    return float(numpy.interp(math.log(point), numpy.log(frequency), gain_db))


def straightened(gain_db):
    """log(10^(-g/10) - 1), linear in log frequency for a Butterworth magnitude."""
    return numpy.log(10 ** (-numpy.asarray(gain_db) / 10) - 1)


def stopband_level_at(frequency, gain_db, point):
    """Gain below 0 dB at point, interpolated where a Butterworth slope is straight.

    log(10^(-g/10) - 1) is linear in log frequency for a Butterworth
    magnitude, so a 100 points per decade record gives the cutoff and the
    level at 1.5 fc to well under 0.01 dB, where plain interpolation of dB
    errs by 0.02 dB.
    """
    check_span(frequency, point)
    index = min(max(int(numpy.searchsorted(frequency, point)), 1), len(frequency) - 1)
    pair = gain_db[index - 1:index + 1]
    if numpy.any(pair >= 0):
        raise MeasurementError(f"gain near {point:.4g} Hz is not below the reference")
    straight = straightened(pair)
    fraction = math.log(point / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
    value = straight[0] + fraction * (straight[1] - straight[0])
    return -10 * math.log10(1 + math.exp(value))


def cutoff(frequency, gain_db):
    """First falling crossing of the half-power level, interpolated as above."""
    below = numpy.nonzero(gain_db <= HALF_POWER_DB)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("no falling -3 dB crossing in the record")
    last = below[0]
    pair = gain_db[last - 1:last + 1]
    if pair[0] < 0:
        low, high = straightened(pair)
    else:
        low, high = pair[0] - HALF_POWER_DB, pair[1] - HALF_POWER_DB
    fraction = low / (low - high)
    return math.exp(math.log(frequency[last - 1]) + fraction * math.log(frequency[last] / frequency[last - 1]))


def deviation(frequency, gain_db):
    """Largest deviation from the Butterworth magnitude of the record's own cutoff.

    Returns the deviation in dB, the cutoff and the frequency of the worst point.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float) - level_at(frequency, gain_db, REFERENCE)
    corner = cutoff(frequency, gain_db)
    end = SPAN * corner
    inside = (frequency >= REFERENCE) & (frequency <= end)
    points = numpy.append(frequency[inside], [REFERENCE, end])
    levels = numpy.append(gain_db[inside], [0.0, stopband_level_at(frequency, gain_db, end)])
    error = numpy.abs(levels - butterworth_db(points, corner))
    worst = int(numpy.argmax(error))
    return float(error[worst]), corner, float(points[worst])


def main():
    folder = signoff_dir()
    for band in BANDS:
        frequency, (gain_db,) = read_columns(os.path.join(folder, f"ac_response_{band}.dat"), 1)
        value, corner, where = deviation(frequency, gain_db)
        print(f"shape{band}_db = {value:.4f}")
        print(f"# {band} MHz range: cutoff {corner / 1e6:.4f} MHz, worst at {where / 1e6:.4f} MHz")


if __name__ == "__main__":
    run(main, "shape")
