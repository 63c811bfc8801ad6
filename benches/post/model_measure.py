# ============================================================================
# model_measure.py  Runs and measurements of the real-number model
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import thd
from waveform import MeasurementError, run

ROOT  = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODEL = os.path.join(ROOT, "rtl", "addaf_model.sv")
BENCH = os.path.join(ROOT, "benches", "model", "addaf_model_tb.sv")

MODES         = ("impulse", "tone", "noise", "dc")
DEFAULT_STEPS = {"impulse": 8192, "tone": 20000, "noise": 131072, "dc": 256}
IMPULSE_AREA  = 1e-9
RESOLUTION_HZ = 2e3
DECAY         = 1e-6
SEGMENT       = 8192
HARMONICS     = 9
MIN_PERIODS   = 4

# $fatal, $error and the run-time errors of vvp
FAILURE = re.compile(r"^(FATAL|ERROR|VVP ERROR|%\S+ error)")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def compile_bench(work_folder, step_ns=1.0):
    """Compile the model bench into work_folder, once for each step."""
    os.makedirs(work_folder, exist_ok=True)
    target = os.path.join(work_folder, f"addaf_model_tb_{step_ns:g}ns.vvp")
    if os.path.isfile(target) and os.path.getmtime(target) >= max(os.path.getmtime(MODEL),
                                                                 os.path.getmtime(BENCH)):
        return target
    command = ["iverilog", "-g2012", "-P", f"addaf_model_tb.STEP_NS={step_ns!r}", "-s", "addaf_model_tb",
               "-o", target, MODEL, BENCH]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"iverilog can't be started: {error}") from None
    if result.returncode != 0 or not os.path.isfile(target):
        raise MeasurementError(f"iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return target


def vvp_failure(result):
    """The lines that void a vvp run, or None for a clean run."""
    lines = (result.stdout + result.stderr).splitlines()
    failed = [line for line in lines if FAILURE.match(line)]
    if result.returncode != 0 or failed:
        return "\n".join(failed or lines[-10:]) or f"exit {result.returncode}"
    return None


def read_record(path, steps=None):
    """Samples and step of a bench output file (a step_s line, then one sample a line)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    if len(header) != 2 or header[0] != "step_s":
        raise MeasurementError(f"{path}:1: expected 'step_s VALUE'")
    try:
        step = float(header[1])
        samples = numpy.array([float(line) for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: not a number ({error})") from None
    if not math.isfinite(step) or step <= 0:
        raise MeasurementError(f"{path}:1: step {header[1]} is not a positive number")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError(f"{path}: sample is not finite")
    if steps is not None and len(samples) != steps:
        raise MeasurementError(f"{path}: {len(samples)} samples, expected {steps}")
    if len(samples) == 0:
        raise MeasurementError(f"{path}: no samples")
    return samples, step


def run_model(params_file, mode, range_sel, code, amplitude=0.0, frequency=0.0, steps=None, seed=None,
              step_ns=1.0, work_folder=None):
    """Run the model bench once and return its differential output and step in seconds."""
    if mode not in MODES:
        raise MeasurementError(f"mode {mode!r}, expected one of {', '.join(MODES)}")
    if work_folder is None:
        raise MeasurementError("run_model needs a work folder")
    if not os.path.isfile(params_file):
        raise MeasurementError(f"{params_file}: parameter file missing")
    steps = DEFAULT_STEPS[mode] if steps is None else int(steps)
    target = compile_bench(work_folder, step_ns)

    handle, out_file = tempfile.mkstemp(prefix=f"{mode}_r{range_sel}_c{code}_", suffix=".dat", dir=work_folder)
    os.close(handle)
    os.remove(out_file)
    command = ["vvp", "-n", target, f"+addaf_params={os.path.abspath(params_file)}", f"+mode={mode}",
               f"+range={range_sel}", f"+code={code}", f"+steps={steps}", f"+amplitude={amplitude!r}",
               f"+frequency={frequency!r}", f"+out={out_file}"]
    if seed is not None:
        command.append(f"+addaf_seed={int(seed)}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=work_folder)
    failure = vvp_failure(result)
    if failure:
        raise MeasurementError(f"model run failed ({mode}, range {range_sel}, code {code}):\n{failure}")

    samples, step = read_record(out_file, steps)
    if abs(step - step_ns * 1e-9) > 1e-9 * step:
        raise MeasurementError(f"{out_file}: step {step:g} s, expected {step_ns:g} ns")
    return samples, step


def time_model(params_file, steps, work_folder, range_sel=0, code=7, step_ns=1.0):
    """Wall-clock seconds of a noise run of the model, compile excluded, no output file."""
    if not os.path.isfile(params_file):
        raise MeasurementError(f"{params_file}: parameter file missing")
    target = compile_bench(work_folder, step_ns)
    command = ["vvp", "-n", target, f"+addaf_params={os.path.abspath(params_file)}", "+mode=noise",
               f"+range={range_sel}", f"+code={code}", f"+steps={int(steps)}"]
    start = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True, cwd=work_folder)
    seconds = time.perf_counter() - start
    failure = vvp_failure(result)
    if failure:
        raise MeasurementError(f"model run failed:\n{failure}")
    return seconds


# ----------------------------------------------------------------------------
# Impulse response
# ----------------------------------------------------------------------------
def check_decayed(samples):
    peak = numpy.max(numpy.abs(samples))
    if peak == 0:
        raise MeasurementError("impulse response is zero")
    tail = samples[-max(1, len(samples) // 10):]
    if numpy.max(numpy.abs(tail)) > DECAY * peak:
        raise MeasurementError(f"impulse response has not decayed in {len(samples)} samples "
                               f"(last tenth at {numpy.max(numpy.abs(tail)) / peak:.2e} of the peak)")


def dc_gain(samples, step):
    """DC gain from the sum of the response to a pulse of IMPULSE_AREA."""
    check_decayed(samples)
    return float(numpy.sum(samples) * step / IMPULSE_AREA)


def cutoff_hz(samples, step):
    """-3 dB frequency against the DC gain, from the zero-padded FFT of the impulse response.

    The FFT is padded to a bin of RESOLUTION_HZ or finer, and the crossing
    is interpolated linearly in dB between the two bins around it.
    """
    check_decayed(samples)
    length = 1 << int(math.ceil(math.log2(max(len(samples), 1.0 / (step * RESOLUTION_HZ)))))
    spectrum = numpy.abs(numpy.fft.rfft(samples, length))
    if spectrum[0] == 0:
        raise MeasurementError("impulse response has no DC gain")
    level_db = 20 * numpy.log10(numpy.maximum(spectrum / spectrum[0], 1e-300))
    below = numpy.nonzero(level_db <= -10 * math.log10(2))[0]
    if len(below) == 0:
        raise MeasurementError("response does not fall 3 dB below its DC gain")
    index = below[0]
    if index < 2:
        raise MeasurementError("response falls 3 dB within the first bin")
    bin_hz = 1.0 / (length * step)
    upper, lower = level_db[index], level_db[index - 1]
    fraction = (-10 * math.log10(2) - lower) / (upper - lower)
    return float((index - 1 + fraction) * bin_hz)


# ----------------------------------------------------------------------------
# Offset, noise and distortion
# ----------------------------------------------------------------------------
def output_offset_v(samples):
    """Differential output offset of a zero-input run with the noise off."""
    return float(numpy.mean(samples))


def welch_psd(samples, step, segment=SEGMENT):
    """One-sided density (V^2/Hz) from Hann segments with half overlap, each with its mean removed."""
    if len(samples) < 4 * segment:
        raise MeasurementError(f"record holds {len(samples)} samples, at least {4 * segment} needed")
    window = numpy.hanning(segment)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    power = numpy.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += numpy.abs(numpy.fft.rfft((piece - numpy.mean(piece)) * window)) ** 2
    density = power / len(starts) * step / numpy.sum(window ** 2)
    density[1:-1] *= 2
    return numpy.fft.rfftfreq(segment, step), density


def integrated_noise_vrms(samples, step, low_hz, high_hz, segment=SEGMENT):
    """RMS noise from low_hz to high_hz of a Welch density.

    The density is linear between bins. Below the first bin above DC it is
    taken as flat at that bin's value, which holds for the model's white
    sources well below the cutoff.
    """
    if not 0 <= low_hz < high_hz:
        raise MeasurementError(f"band {low_hz:g} Hz to {high_hz:g} Hz is empty")
    if high_hz > 0.5 / step:
        raise MeasurementError(f"band edge {high_hz:g} Hz is above the Nyquist frequency {0.5 / step:g} Hz")
    frequency, density = welch_psd(samples, step, segment)
    inside = frequency[(frequency > low_hz) & (frequency < high_hz)]
    grid = numpy.concatenate(([low_hz], inside, [high_hz]))
    values = numpy.interp(grid, frequency[1:], density[1:])
    return float(math.sqrt(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid))))


def coherent_periods(samples_per_period, available):
    """Largest count of whole periods that is also a whole number of samples."""
    for periods in range(int(available / samples_per_period), MIN_PERIODS - 1, -1):
        length = periods * samples_per_period
        if abs(length - round(length)) < 1e-6:
            return periods
    raise MeasurementError(f"no {MIN_PERIODS} or more whole periods of {samples_per_period:.6g} samples "
                           f"fit a whole number of samples in {available} samples")


def thd_db(samples, step, fundamental, settle_s=None):
    """THD of harmonics 2 to 9 over whole periods at the end of the record.

    The first half of the record, or settle_s, is left out for settling.
    """
    if fundamental <= 0 or HARMONICS * fundamental >= 0.5 / step:
        raise MeasurementError(f"harmonic {HARMONICS} of {fundamental:g} Hz is not below the Nyquist frequency")
    settle = len(samples) // 2 if settle_s is None else int(math.ceil(settle_s / step))
    tail = numpy.asarray(samples[settle:])
    periods = coherent_periods(1.0 / (fundamental * step), len(tail))
    time_s = numpy.arange(len(tail)) * step
    return thd.thd_db(thd.harmonics(time_s, tail, fundamental, periods, HARMONICS))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def measure(arguments, work_folder):
    common = dict(step_ns=arguments.step_ns, work_folder=work_folder)
    if arguments.command == "speed":
        seconds = time_model(arguments.params, arguments.steps, work_folder, arguments.range, arguments.code,
                             arguments.step_ns)
        print(f"steps = {arguments.steps}")
        print(f"wall_s = {seconds:.3f}")
        print(f"steps_per_s = {arguments.steps / seconds:.4g}")
        return

    if arguments.command in ("cutoff", "gain"):
        samples, step = run_model(arguments.params, "impulse", arguments.range, arguments.code,
                                  steps=arguments.steps, **common)
        if arguments.command == "cutoff":
            print(f"fc_hz = {cutoff_hz(samples, step):.6g}")
        else:
            print(f"gain = {dc_gain(samples, step):.6g}")
    elif arguments.command == "offset":
        impulse, step = run_model(arguments.params, "impulse", arguments.range, arguments.code, **common)
        samples, _ = run_model(arguments.params, "dc", arguments.range, arguments.code, amplitude=0.0,
                               steps=arguments.steps, **common)
        offset = output_offset_v(samples)
        print(f"offset_v = {offset:.6g}")
        print(f"input_offset_v = {offset / dc_gain(impulse, step):.6g}")
    elif arguments.command == "noise":
        samples, step = run_model(arguments.params, "noise", arguments.range, arguments.code,
                                  steps=arguments.steps, seed=arguments.seed, **common)
        print(f"noise_vrms = {integrated_noise_vrms(samples, step, arguments.low, arguments.high):.6g}")
    elif arguments.command == "thd":
        samples, step = run_model(arguments.params, "tone", arguments.range, arguments.code,
                                  amplitude=arguments.amplitude, frequency=arguments.frequency,
                                  steps=arguments.steps, **common)
        print(f"thd_db = {thd_db(samples, step, arguments.frequency):.3f}")


def main():
    parser = argparse.ArgumentParser(description="Runs and measurements of addaf_model")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("cutoff", "gain", "offset", "noise", "thd", "speed"):
        command = commands.add_parser(name)
        command.add_argument("params")
        if name == "speed":
            command.add_argument("steps", type=int)
            command.add_argument("--range", type=int, choices=(0, 1), default=0)
            command.add_argument("--code", type=int, choices=range(16), default=7)
        else:
            command.add_argument("range", type=int, choices=(0, 1))
            command.add_argument("code", type=int, choices=range(16))
            command.add_argument("--steps", type=int)
        command.add_argument("--step-ns", type=float, default=1.0)
        command.add_argument("--work", help="folder for the compiled bench and records (default: temporary)")
        if name == "noise":
            command.add_argument("--low", type=float, default=1e3)
            command.add_argument("--high", type=float, default=20e6)
            command.add_argument("--seed", type=int)
        if name == "thd":
            command.add_argument("--amplitude", type=float, required=True)
            command.add_argument("--frequency", type=float, required=True)
    arguments = parser.parse_args()

    if arguments.work:
        measure(arguments, arguments.work)
    else:
        with tempfile.TemporaryDirectory(prefix="addaf_model_") as folder:
            measure(arguments, folder)


if __name__ == "__main__":
    run(main, "model_measure")
