# ============================================================================
# thd.py  Harmonic distortion of a sine record
# ============================================================================
import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasurementError, read_columns, run, signoff_dir


def harmonics(time, signal, fundamental, periods, count):
    """Amplitudes of harmonics 1 to count over the last whole periods.

    The record must be uniformly sampled. A rectangular window over an
    integer number of periods puts each harmonic on its own bin.
    """
    step = numpy.diff(time)
    if numpy.max(numpy.abs(step - step[0])) > 1e-6 * step[0]:
        raise MeasurementError("record is not uniformly sampled")
    samples = int(round(periods / fundamental / step[0]))
    if samples > len(signal) or samples < 4 * count:
        raise MeasurementError(f"record holds {len(signal)} samples, {samples} needed for {periods} periods")
    window = signal[-samples:]
    window = window - numpy.mean(window)
    position = numpy.arange(samples)
    amplitudes = []
    for order in range(1, count + 1):
        phasor = numpy.exp(-2j * math.pi * order * periods * position / samples)
        amplitudes.append(2 * abs(numpy.dot(window, phasor)) / samples)
    return numpy.array(amplitudes)


def thd_db(amplitudes):
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(math.sqrt(numpy.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fundamental", type=float, required=True)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=9)
    parser.add_argument("--record", default="thd_wave.dat")
    arguments = parser.parse_args()

    time, (signal,) = read_columns(os.path.join(signoff_dir(), arguments.record), 1)
    amplitudes = harmonics(time, signal, arguments.fundamental, arguments.periods, arguments.harmonics)
    print(f"thd_db = {thd_db(amplitudes):.3f}")
    print(f"output_vppd = {2 * amplitudes[0]:.4f}")
    for order in (2, 3):
        print(f"hd{order}_db = {20 * math.log10(amplitudes[order - 1] / amplitudes[0]):.3f}")


if __name__ == "__main__":
    run(main, "thd")
