#!/usr/bin/env python3
# ============================================================================
# model_extras.py  Model speed and THD against amplitude
# ============================================================================
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import model_measure
from model_bench import pins
from waveform import MeasurementError, run

STIMULUS_S    = 2e-6
SPEED_TONE    = 1e6
THD_TONE      = 2e6
THD_LIMIT     = -46
AMPLITUDES    = numpy.round(numpy.arange(0.15, 1.251, 0.025), 3)
TRANSISTOR_VPPD = 0.6


def model_folder(folder, corner):
    parameters = os.path.join(folder, f"addaf_model_{corner}.params")
    for path in (parameters, os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: missing, run 'signoff sim signoff/addaf.toml model' first")
    return parameters


def bench_code(folder, band):
    with open(os.path.join(folder, "command.log")) as handle:
        found = re.findall(rf"^code{band} = (\d+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{folder}/command.log: no single code{band} line")
    return int(found[0])


# ----------------------------------------------------------------------------
# Run time of the model against the transistors
# ----------------------------------------------------------------------------
def speed(folder, corner, work):
    parameters = model_folder(folder, corner)
    code = bench_code(folder, 20)
    deck = os.path.join(work, "speed.sp")
    with open(deck, "w") as handle:
        handle.write(f"Addaf model speed: transistor transient\n.include {folder}/header.spice\n"
                     f".include {folder}/cells.spice\n.include {ROOT}/spice/addaf.spice\n"
                     f".include {ROOT}/benches/include/harness.inc\n"
                     ".control\nset num_threads=1\nlet supply = @vsup[dc]\n" + "\n".join(pins(20, code)) + "\n"
                     + f"alter @vsigp[sin] = [ 0 0.15 {SPEED_TONE:g} ]\nalter @vsign[sin] = [ 0 -0.15 {SPEED_TONE:g} ]\n"
                     f"tran 1n {STIMULUS_S:g}\nrusage time\n.endc\n.end\n")
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), os.path.join(work, ".spiceinit"))
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    transistor_s = time.perf_counter() - start
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.M):
        raise MeasurementError(f"transistor transient failed: {result.stdout[-500:]}")
    model_s = model_measure.time_model(parameters, int(round(STIMULUS_S / 1e-9)), work, 0, code)
    print(f"stimulus_us = {STIMULUS_S * 1e6:g}")
    print(f"transistor_s = {transistor_s:.2f}")
    print(f"model_s = {model_s:.4f}")
    print(f"speed_ratio = {transistor_s / model_s:.0f}")


# ----------------------------------------------------------------------------
# THD against amplitude in the 10 MHz range
# ----------------------------------------------------------------------------
def swing_at_limit(amplitudes, levels, limit):
    """Output swing (Vppd) where THD first rises through limit, linear in log amplitude."""
    for index in range(1, len(levels)):
        if levels[index - 1] < limit <= levels[index]:
            share = (limit - levels[index - 1]) / (levels[index] - levels[index - 1])
            low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            return 2 * math.exp(low + share * (high - low))
    raise MeasurementError(f"THD does not cross {limit} dB over the swept amplitudes")


def transistor_thd(values):
    """THD of the thd row at tt from a values table that signoff sim left."""
    if not os.path.isfile(values):
        raise MeasurementError(f"{values}: missing")
    with open(values) as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "thd" and row.get("where", "").startswith("tt")]
    if len(rows) != 1:
        raise MeasurementError(f"{values}: {len(rows)} thd rows at tt, expected one")
    try:
        return float(rows[0]["value"])
    except ValueError:
        raise MeasurementError(f"{values}: thd value {rows[0]['value']!r} is not a number") from None


def thd_sweep(folder, corner, transistor_thd, work, table):
    parameters = model_folder(folder, corner)
    code = bench_code(folder, 10)
    period_steps = int(round(1 / (THD_TONE * 1e-9)))
    levels = []
    for amplitude in AMPLITUDES:
        samples, step = model_measure.run_model(parameters, "tone", 1, code, amplitude=float(amplitude),
                                                frequency=THD_TONE, steps=80 * period_steps, work_folder=work)
        levels.append(model_measure.thd_db(samples, step, THD_TONE))
    swing = swing_at_limit(AMPLITUDES, levels, THD_LIMIT)
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        handle.write(f"# written by scripts/model_extras.py thd from the model bench run {os.path.basename(folder)}, "
                     f"code {code}, 10 MHz range, {THD_TONE / 1e6:g} MHz, the transistor point from the thd bench\n")
        writer.writerow(["source", "amplitude_vpk_diff", "thd_db"])
        for amplitude, level in zip(AMPLITUDES, levels):
            writer.writerow(["model", f"{amplitude:.3f}", f"{level:.2f}"])
        writer.writerow(["transistor", f"{TRANSISTOR_VPPD / 2:.3f}", f"{transistor_thd:.2f}"])
    with open(table, "a") as handle:
        handle.write(f"# model swing at {THD_LIMIT} dB THD: {swing:.3f} Vppd\n")
    print(f"model_swing_at_limit_vppd = {swing:.3f}")
    print(f"transistor_thd_db = {transistor_thd:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Speed and THD runs of the Addaf model")
    parser.add_argument("command", choices=("speed", "thd"))
    parser.add_argument("folder", help="a model bench run folder (spec/model/CORNER)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--transistor-values", help="values.csv of a thd bench run at tt, 1.08 V")
    parser.add_argument("--table", default=os.path.join(ROOT, "doc", "results", "model_thd.csv"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_extras"))
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    os.makedirs(arguments.work, exist_ok=True)
    if arguments.command == "speed":
        speed(folder, arguments.corner, arguments.work)
    else:
        if arguments.transistor_values is None:
            raise MeasurementError("thd needs --transistor-values from a thd bench run")
        thd_sweep(folder, arguments.corner, transistor_thd(arguments.transistor_values), arguments.work,
                  arguments.table)


if __name__ == "__main__":
    run(main, "model_extras")
