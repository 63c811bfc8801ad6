#!/usr/bin/env python3
# ============================================================================
# plot_ac.py  Plot the trimmed AC response in both ranges
# ============================================================================
# Usage: plot_ac.py RUN_FOLDER OUTPUT_PNG
# RUN_FOLDER holds ac_response_20.dat and ac_response_10.dat written by the
# ac bench. The PNG it writes is committed as a generated file.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from waveform import read_columns


def main():
    folder, output = sys.argv[1], sys.argv[2]
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=110)
    for band, colour in (("20", "tab:blue"), ("10", "tab:orange")):
        frequency, (gain,) = read_columns(os.path.join(folder, f"ac_response_{band}.dat"), 1)
        axis.semilogx(frequency, gain, color=colour, label=f"{band} MHz range")
    axis.axhline(-3, color="grey", linewidth=0.6, linestyle="--")
    axis.axhline(-60, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.set_title("Addaf response after trim, extracted amplifier, tt 1.2 V 27 C", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
