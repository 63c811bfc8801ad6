#!/usr/bin/env python3
# ============================================================================
# calibration_margin.py  Worst calibrated cutoff of a die at a rounding boundary
# ============================================================================
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from calibration_bench import crossings, ideal_code, search_rule
from model_bench import TARGET, cutoff_runs, environment, store_operating_point
from model_fit import RANGES
from waveform import MeasurementError, run, signoff_dir

CODES            = range(16)
THRESHOLD_SHIFTS = (-3e-3, 0.0, 3e-3)
SHIFT_POINTS     = 801


def filter_code(cutoffs, band):
    """Fractional code at which the cutoff meets its target, linear in 1/fc between codes."""
    inverse = [1 / cutoffs[(band, code)] for code in CODES]
    goal = 1 / TARGET[band]
    pairs = list(zip(CODES, CODES[1:]))
    for low, high in pairs:
        if min(inverse[low], inverse[high]) <= goal <= max(inverse[low], inverse[high]):
            break
    else:
        low, high = pairs[0] if goal < inverse[0] else pairs[-1]
    return low + (goal - inverse[low]) / (inverse[high] - inverse[low])


def largest_dnl(values):
    """Largest deviation of a step between neighbouring codes from the mean step, in steps."""
    steps = [values[code + 1] - values[code] for code in CODES[:-1]]
    mean = (values[CODES[-1]] - values[CODES[0]]) / (len(CODES) - 1)
    return max(abs(step / mean - 1) for step in steps)


def main():
    settings = environment()
    settings["SIGNOFF_VDD"] = os.environ.get("SIGNOFF_VDD", "")
    if not settings["SIGNOFF_VDD"]:
        raise MeasurementError("environment lacks SIGNOFF_VDD")
    folder = signoff_dir()
    shutil.copy(os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))

    # Filter at every code of both ranges
    filter_nodes = store_operating_point(folder, settings)
    cutoffs = cutoff_runs(folder, settings, filter_nodes, {band: set(CODES) for band in RANGES})

    # Replica at every trial code, threshold moved either way
    # The comparator tracks with its clock held low, which loads the ramp as
    # in a search. Its clocked offset is covered by the threshold shifts and
    # checked by the co-simulated rounding cases.
    replica = crossings(folder, settings, "replica", [(code, 0.0) for code in CODES], THRESHOLD_SHIFTS, clocked=False)
    runs = dict(zip(CODES, replica))
    times = {shift: {code: runs[code][shift] for code in CODES} for shift in THRESHOLD_SHIFTS}
    replica_code, _ = ideal_code(times[0.0])

    # A global RC shift of half a step either way scales the replica's
    # crossings and the filter's cutoff together.
    half_step = 0.5 / (17 + replica_code)
    worst = None
    for point in range(SHIFT_POINTS):
        factor = 1 - half_step + 2 * half_step * point / (SHIFT_POINTS - 1)
        for shift in THRESHOLD_SHIFTS:
            code = search_rule(times[shift], factor)
            for band in RANGES:
                error = 100 * (cutoffs[(band, code)] / factor / TARGET[band] - 1)
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, (band, code, factor, shift))

    band, code, factor, shift = worst[1]
    print(f"filter_code20 = {filter_code(cutoffs, 20):.4f}")
    print(f"filter_code10 = {filter_code(cutoffs, 10):.4f}")
    print(f"replica_code = {replica_code:.4f}")
    for band in RANGES:
        print(f"code_gap{band} = {replica_code - filter_code(cutoffs, band):.4f}")
        print(f"filter_dnl{band}_steps = {largest_dnl({code: 1 / cutoffs[(band, code)] for code in CODES}):.4f}")
    print(f"replica_dnl_steps = {largest_dnl(times[0.0]):.4f}")
    for code_here in CODES:
        print(f"crossing_c{code_here:02d}_ns = {1e9 * times[0.0][code_here]:.3f}")
    print(f"worst_range_mhz = {band}")
    print(f"worst_code = {code}")
    print(f"worst_rc_factor = {factor:.5f}")
    print(f"worst_threshold_mv = {1e3 * shift:.1f}")
    print(f"margin_err_pct = {abs(worst[0]):.4f}")


if __name__ == "__main__":
    run(main, "calibration_margin")
