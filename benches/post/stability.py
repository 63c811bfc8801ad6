# ============================================================================
# stability.py  Phase margins of every probed loop
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from loopgain import loop_gain, phase_margin, worst
from waveform import MeasurementError, read_columns, run, signoff_dir

SECTIONS = (1, 2)
BANDS = (0, 1)
CODES = (0, 15)


def margins(folder, kind):
    figures = {}
    for section in SECTIONS:
        for band in BANDS:
            for code in CODES:
                tag = f"{kind}_bq{section}_r{band}_c{code}"
                frequency, (driver, load) = read_columns(os.path.join(folder, f"{tag}_v.dat"), 2, True)
                frequency_i, (current,) = read_columns(os.path.join(folder, f"{tag}_i.dat"), 1, True)
                if len(frequency) != len(frequency_i) or any(frequency != frequency_i):
                    raise MeasurementError(f"{tag}: the two probe runs have different frequencies")
                margin, unity = phase_margin(frequency, loop_gain(driver, load, current))
                figures[tag] = margin
                print(f"{tag}_pm_deg = {margin:.3f}")
                print(f"{tag}_unity_mhz = {unity / 1e6:.3f}")
    return figures


def main():
    folder = signoff_dir()
    for kind in ("dm", "cm"):
        name, value = worst(margins(folder, kind))
        print(f"{kind}_pm_deg = {value:.3f}")
        print(f"# worst {kind} loop: {name}")


if __name__ == "__main__":
    run(main, "stability")
