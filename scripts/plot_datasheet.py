#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  Datasheet curves from a sign-off run
# ============================================================================
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import model_fit
from waveform import MeasurementError, read_columns, run

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
TARGET  = {20: 20e6, 10: 10e6}


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            key, value = line.split()
            values[key] = value
    return values


def model_cutoff(values, band, code):
    sections = []
    for section in model_fit.SECTIONS:
        points = {fitted: {"f0_hz": float(values[model_fit.section_key(section, band, fitted, "f0_hz")]),
                           "q": float(values[model_fit.section_key(section, band, fitted, "q")])}
                  for fitted in model_fit.CODES}
        sections.append(model_fit.interpolated(points, code))
    return model_fit.cascade_cutoff(sections)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
def finish(figure, axes, xlabel, ylabel, title, output, minor=False):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both" if minor else "major", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def response(run_folder, output):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        for band, style in ((20, "-"), (10, "--")):
            frequency, (gain,) = read_columns(os.path.join(run_folder, "spec", "ac", corner,
                                                           f"ac_response_{band}.dat"), 1)
            axes.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=1,
                          label=corner if band == 20 else None)
    axes.set_xlim(1e5, 1e9)
    axes.set_ylim(-100, 5)
    finish(figure, axes, "Frequency (Hz)", "Differential gain (dB)",
           "Response after trim, 20 MHz (solid) and 10 MHz (dashed) ranges", output, minor=True)


def cutoff_against_code(run_folder, output):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    codes = numpy.arange(16)
    for corner in CORNERS:
        folder = os.path.join(run_folder, "spec", "model", corner)
        values = read_parameters(os.path.join(folder, f"addaf_model_{corner}.params"))
        for band, style in ((20, "-"), (10, "--")):
            curve = [100 * (model_cutoff(values, band, code) / TARGET[band] - 1) for code in codes]
            axes.plot(codes, curve, style, color=COLOURS[corner], linewidth=1, label=corner if band == 20 else None)
            for log in glob.glob(os.path.join(folder, f"cutoff_r{band}_c*.log")):
                code = int(re.search(r"_c(\d+)\.log$", log).group(1))
                with open(log) as handle:
                    found = re.findall(r"^fcut = (\S+)\s*$", handle.read(), re.M)
                if len(found) != 1:
                    raise MeasurementError(f"{log}: no single fcut line")
                axes.plot(code, 100 * (float(found[0]) / TARGET[band] - 1), "o", color=COLOURS[corner],
                          markersize=3)
    axes.axhspan(-5, 5, color="0.9")
    finish(figure, axes, "Trim code", "Cutoff error (%)",
           "Cutoff against code, model (lines) and transistors (dots)", output)


def noise_density(run_folder, output):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, (density,) = read_columns(os.path.join(run_folder, "spec", "model", corner,
                                                          "noise_r20_output.dat"), 1)
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlim(1e3, 4e8)
    finish(figure, axes, "Frequency (Hz)", "Output noise (nV/rtHz)",
           "Differential output noise, 20 MHz range, code 7, estimate from .noise", output, minor=True)


def thd_against_amplitude(table, output):
    model, transistor = [], []
    with open(table) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            point = (2 * float(row["amplitude_vpk_diff"]), max(float(row["thd_db"]), -140))
            (model if row["source"] == "model" else transistor).append(point)
    if not model or not transistor:
        raise MeasurementError(f"{table}: needs model and transistor rows")
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(*zip(*model), "-", color="black", linewidth=1, label="model, tt, 1.08 V (below -140 dB drawn at -140 dB)")
    axes.plot(*zip(*transistor), "o", color="tab:red", label="transistors, tt, 1.08 V")
    axes.axhline(-46, color="0.5", linewidth=0.8)
    finish(figure, axes, "Differential output swing (Vppd)", "THD (dB)",
           "THD against swing, 2 MHz, 10 MHz range", output)


def main():
    if len(sys.argv) != 3:
        raise MeasurementError("usage: plot_datasheet.py RUN_FOLDER PLOT_FOLDER")
    run_folder, plots = sys.argv[1], sys.argv[2]
    os.makedirs(plots, exist_ok=True)
    response(run_folder, os.path.join(plots, "response_corners.png"))
    cutoff_against_code(run_folder, os.path.join(plots, "cutoff_code.png"))
    noise_density(run_folder, os.path.join(plots, "noise_density.png"))
    thd_against_amplitude(os.path.join(ROOT, "doc", "results", "model_thd.csv"),
                          os.path.join(plots, "thd_swing.png"))


if __name__ == "__main__":
    run(main, "plot_datasheet")
