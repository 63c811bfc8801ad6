# ============================================================================
# loopgain.py  Loop gain and phase margin from Tian probes
# ============================================================================
import math

import numpy

from waveform import MeasurementError


def loop_gain(driver_voltage, load_voltage, break_current):
    """Loop gain from the two probe runs (Middlebrook's combination).

    Run one injects a unit voltage from the driver side a to the load side b
    and gives va and vb. Run two injects a unit current into b and gives the
    current from a to b through the break. Written without dividing by
    (is + 1), which is zero for an ideal voltage driver.
    """
    tv = -driver_voltage / load_voltage
    current = break_current
    return (-tv * current - current - 1) / (tv * (current + 1) + current + 2)


def phase_margin(frequency, gain):
    """Lowest phase margin over every unity-gain crossing, with its frequency.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has a positive real gain.
    """
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")

    # A loop gain that turns through 180 deg while above 1 hides an inner
    # positive loop; its phase at the crossing would read as a margin.
    excursion = numpy.abs(phase[magnitude > 1]).max()
    if excursion >= 180:
        raise MeasurementError(f"loop gain phase reaches {excursion:.1f} deg while its magnitude is above 1")

    crossings = numpy.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasurementError("loop gain never falls through 1 in the swept range")
    margins = []
    for index in crossings:
        # interpolate in log magnitude against log frequency
        low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = low / (low - high)
        log_frequency = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, math.exp(log_frequency)))
    return min(margins)


def worst(figures):
    """The entry with the lowest value of a name-to-value mapping."""
    if not figures:
        raise MeasurementError("no figures to compare")
    name = min(figures, key=figures.get)
    return name, figures[name]
