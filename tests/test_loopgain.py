# ============================================================================
# test_loopgain.py  Tian loop gain, phase margin and worst-of picker
# ============================================================================
import math

import numpy
import pytest

from loopgain import loop_gain, phase_margin, worst
from waveform import MeasurementError

FREQUENCY = numpy.logspace(3, 10, 701)


def two_pole_loop(dc_gain, first_pole, second_pole):
    s = 2j * math.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def probe_runs(target, driver_admittance, load_admittance):
    """Probe voltages and current of a loop with a finite driver admittance.

    The driver is a transconductance into node a with output admittance Yo,
    the load an admittance YL at node b, and the loop gain -G/(Yo+YL).
    """
    transconductance = -target * (driver_admittance + load_admittance)
    # voltage run: va - vb = 1, no injected current
    load_voltage = driver_admittance / (transconductance - driver_admittance - load_admittance)
    driver_voltage = load_voltage + 1
    # current run: unit current into b, va = vb
    node = 1 / (driver_admittance + load_admittance - transconductance)
    current = load_admittance * node - 1
    return driver_voltage, load_voltage, current


def analytic_margin(dc_gain, first_pole, second_pole):
    # unity crossing of the two-pole loop by bisection on frequency
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.sqrt((1 + (middle / first_pole) ** 2) * (1 + (middle / second_pole) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))
    return 180 + phase, low


@pytest.mark.parametrize("driver_admittance", [1e-3, 1e-1, 1e3])
def test_loop_gain_recovers_a_known_loop(driver_admittance):
    target = two_pole_loop(1000.0, 1e6, 300e6)
    driver, load, current = probe_runs(target, driver_admittance, 2e-3 + 1j * 2 * math.pi * FREQUENCY * 1e-12)
    assert numpy.allclose(loop_gain(driver, load, current), target, rtol=1e-9)


def test_phase_margin_matches_two_pole_loop():
    margin, unity = phase_margin(FREQUENCY, two_pole_loop(1000.0, 1e6, 300e6))
    expected_margin, expected_unity = analytic_margin(1000.0, 1e6, 300e6)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    # a second pole at a quarter of the frequency must read its own margin
    lower, _ = phase_margin(FREQUENCY, two_pole_loop(1000.0, 1e6, 75e6))
    assert lower == pytest.approx(analytic_margin(1000.0, 1e6, 75e6)[0], abs=0.3)
    assert lower < margin - 10


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, -two_pole_loop(1000.0, 1e6, 300e6))


def test_phase_margin_refuses_a_loop_that_never_crosses():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[:100], two_pole_loop(1000.0, 1e6, 300e6)[:100])


def test_phase_margin_takes_the_worst_crossing():
    # magnitude falls through 1 near 3 MHz at -90 deg, rises again and falls
    # through 1 near 300 MHz at -150 deg
    points = numpy.log10([1e3, 1e6, 1e7, 1e8, 1e9, 1e10])
    magnitude = 10 ** numpy.interp(numpy.log10(FREQUENCY), points, numpy.log10([10, 3, 0.3, 3, 0.3, 0.03]))
    phase = numpy.interp(numpy.log10(FREQUENCY), points, [0, -90, -90, -150, -150, -150])
    margin, unity = phase_margin(FREQUENCY, magnitude * numpy.exp(1j * numpy.radians(phase)))
    assert margin == pytest.approx(30, abs=0.5)
    assert unity == pytest.approx(3e8, rel=0.02)
    # the same loop without the second crossing reads the first one
    early = FREQUENCY < 5e7
    margin, unity = phase_margin(FREQUENCY[early], (magnitude * numpy.exp(1j * numpy.radians(phase)))[early])
    assert margin == pytest.approx(90, abs=0.5)


def test_worst_picks_lowest_in_both_orders():
    assert worst({"first": 62.0, "second": 48.5}) == ("second", 48.5)
    assert worst({"second": 48.5, "first": 62.0}) == ("second", 48.5)
    assert worst({"first": 48.5, "second": 62.0}) == ("first", 48.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst({})


def test_a_phase_that_turns_through_180_deg_above_unity_fails():
    # magnitude 60 until 1 MHz, falling beyond; the phase climbs to +260 deg
    magnitude = 60.0 / numpy.sqrt(1 + (FREQUENCY / 3e6) ** 2)
    phase = numpy.radians(260.0 * (1 - numpy.exp(-FREQUENCY / 1e6)))
    with pytest.raises(MeasurementError, match="260"):
        phase_margin(FREQUENCY, magnitude * numpy.exp(1j * phase))


def test_a_phase_that_stays_below_180_deg_still_gives_its_margin():
    magnitude = 60.0 / numpy.sqrt(1 + (FREQUENCY / 3e6) ** 2)
    phase = numpy.radians(-120.0 * (1 - numpy.exp(-FREQUENCY / 1e6)))
    margin, _ = phase_margin(FREQUENCY, magnitude * numpy.exp(1j * phase))
    assert margin == pytest.approx(60.0, abs=0.5)
