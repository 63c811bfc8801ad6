# ============================================================================
# amp_loop.py  Phase margin, gain-bandwidth and DC gain of mnmc_amp
# ============================================================================
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from loopgain import loop_gain, phase_margin
from waveform import MeasurementError, read_columns, run, signoff_dir

GBW_FREQUENCY = 20e6


def gain_at(frequency, gain, target):
    """Magnitude of gain at target, interpolated on log axes."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:.3g} Hz lies outside the sweep")
    magnitude = numpy.log(numpy.abs(gain))
    return math.exp(numpy.interp(math.log(target), numpy.log(frequency), magnitude))


def figures(frequency, driver, load, amplifier_input, current):
    open_loop = driver / amplifier_input
    margin, unity = phase_margin(frequency, loop_gain(driver, load, current))
    return {
        "pm_deg": margin,
        "unity_mhz": unity / 1e6,
        "gbw_mhz": gain_at(frequency, open_loop, GBW_FREQUENCY) * GBW_FREQUENCY / 1e6,
        "dc_gain_db": 20 * math.log10(abs(open_loop[0])),
    }


def main():
    folder = signoff_dir()
    frequency, (driver, load, amplifier_input) = read_columns(os.path.join(folder, "amp_v.dat"), 3, True)
    frequency_i, (current,) = read_columns(os.path.join(folder, "amp_i.dat"), 1, True)
    if len(frequency) != len(frequency_i) or numpy.any(frequency != frequency_i):
        raise MeasurementError("the two probe runs have different frequencies")
    for name, value in figures(frequency, driver, load, amplifier_input, current).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run(main, "amp")
