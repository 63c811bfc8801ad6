# ============================================================================
# settling.py  Settling of common mode after start-up or range change
# ============================================================================
import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasurementError, read_columns, run, signoff_dir


def settling_time(time, signal, tolerance, start=0.0, final_span=0.0):
    """Time from start until the signal stays within tolerance of its final value.

    The final value is the mean over the last final_span of the record, or the
    last sample when the span is zero.
    """
    if final_span > 0:
        tail = time >= time[-1] - final_span
        final = float(numpy.mean(signal[tail]))
    else:
        final = float(signal[-1])
    outside = numpy.nonzero((numpy.abs(signal - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("signal is still outside its band at the end of the record")
    return float(time[last + 1] - start), final


def startup(folder):
    time, (ocm1, ocm2, half_supply, vcm_error) = read_columns(os.path.join(folder, "startup_wave.dat"), 4)
    settle = []
    errors = []
    for name, ocm in (("biquad1", ocm1), ("biquad2", ocm2)):
        seconds, final = settling_time(time, ocm, 0.010, final_span=0.5e-6)
        error = final - half_supply[-1]
        settle.append(seconds)
        errors.append(error)
        print(f"settle_{name}_us = {seconds * 1e6:.4f}")
        print(f"ocm_{name}_err_mv = {error * 1e3:.3f}")
    print(f"settle_us = {max(settle) * 1e6:.4f}")
    print(f"ocm_err_mv = {max(errors, key=abs) * 1e3:.3f}")
    print(f"vcm_err_mv = {vcm_error[-1] * 1e3:.3f}")


def range_change(folder, switch_time):
    time, (ocm,) = read_columns(os.path.join(folder, "function_wave.dat"), 1)
    if time[-1] <= switch_time:
        raise MeasurementError("record ends before the range change")
    seconds, _ = settling_time(time, ocm, 0.005, start=switch_time, final_span=100e-9)
    print(f"ocm_settle_ns = {seconds * 1e9:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("startup", "function"))
    parser.add_argument("--switch", type=float, default=1.5e-6)
    arguments = parser.parse_args()
    if arguments.record == "startup":
        startup(signoff_dir())
    else:
        range_change(signoff_dir(), arguments.switch)


if __name__ == "__main__":
    run(main, "settling")
