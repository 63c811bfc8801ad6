# ============================================================================
# test_rule_check.py  LU.b and wide-line space margins on drawn cases
# ============================================================================
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "rule_check.py")

ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

# tie 1 um square, N+ at 15 um (12 by 9 um) from it
TIE_AND_NPLUS = [
    (ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)),
    (ACTIV, (3, 0, 13, 10)),
]
# an NWell beside the N+ with P+ diffusion and an N tap, neither of which may count
NWELL_DEVICES = [
    (NWELL, (14, 0, 24, 12)),
    (ACTIV, (14.5, 9, 16, 11)), (PSD, (14.5, 9, 16, 11)),
    (ACTIV, (20, 1, 22, 3)),
]
BASE = TIE_AND_NPLUS + NWELL_DEVICES + [(METAL1, (0, -10, 0.2, -9.8))]


def write_gds(path, shapes, cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def pair(layer, width, space, run, x=0.0, y=-40.0):
    return [(layer, (x, y, x + width, y + run)), (layer, (x + width + space, y, x + 2 * width + space, y + run))]


def run_check(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# ----------------------------------------------------------------------------
# Clean case
# ----------------------------------------------------------------------------
def test_clean_file_gives_hand_computed_margins(tmp_path):
    shapes = BASE + pair(METAL1, 0.5, 0.30, 3.0) + pair(METAL2, 0.5, 0.35, 3.0, x=10)
    shapes.append((ACTIV, (0, 40, 1, 41)))
    shapes.append((NSD_BLOCK, (0, 40, 1, 41)))
    result, figures = run_check(write_gds(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stderr

    # Euclidean 15 um, not 21 um (Manhattan) or 12 um (largest axis)
    assert figures["lu_b_margin_um"] == pytest.approx(5.0, abs=0.003)
    assert figures["m1_e_margin_um"] == pytest.approx(0.08, abs=0.002)
    assert figures["m2_e_margin_um"] == pytest.approx(0.11, abs=0.002)
    assert figures["wide_space_margin_um"] == pytest.approx(0.08, abs=0.002)
    assert "m3_e: Metal3 has no shapes" in result.stdout
    assert "tm2_br: TopMetal2 has no shapes" in result.stdout
    assert "m1_f: no Metal1 line wider than 10 um" in result.stdout


def test_hierarchy_is_flattened_and_cell_option_picks_the_top(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("AMP")
    tie = layout.create_cell("TIE")
    strip = layout.create_cell("STRIP")
    spare = layout.create_cell("SPARE")
    for cell, layer, box in ((tie, ACTIV, (0, 0, 1, 1)), (tie, PSD, (0, 0, 1, 1)), (strip, ACTIV, (0, 0, 6, 1)),
                             (top, NWELL, (-20, -20, -10, -10)), (top, METAL1, (0, -5, 0.2, -4.8)),
                             (spare, ACTIV, (0, 0, 1, 1))):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))
    # strip placed twice, the far copy ends 16 um from the tie
    placement = db.DTrans(db.DVector(2, 0))
    top.insert(db.DCellInstArray(strip.cell_index(), placement, db.DVector(9, 0), db.DVector(0, 0), 2, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    result, _ = run_check(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr and "--cell" in result.stderr

    result, figures = run_check(path, "--cell", "AMP")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_margin_um"] == pytest.approx(4.0, abs=0.003)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_lu_b_violation_by_five_um(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (2, 0, 26, 1)),
              (NWELL, (0, 10, 5, 15)), (METAL1, (0, -10, 0.2, -9.8))]
    result, figures = run_check(write_gds(tmp_path / "lu_b.gds", shapes))
    assert result.returncode == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.003)
    assert "LU.b" in result.stderr


def test_butted_tie_counts_from_its_edge(tmp_path):
    # tie abutting the N+ strip, as at a shared source, far end 10 um away
    shapes = [(ACTIV, (-1, 0, 10, 1)), (PSD, (-1, 0, 0, 1)), (NWELL, (0, 10, 5, 15)), (METAL1, (0, -10, 0.2, -9.8))]
    result, figures = run_check(write_gds(tmp_path / "butted.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_margin_um"] == pytest.approx(10.0, abs=0.003)


def test_lu_b_without_any_tie_fails(tmp_path):
    # the only P+ sits in the NWell, so it is no substrate tie
    shapes = [(ACTIV, (0, 0, 2, 1)), (NWELL, (5, 0, 10, 5)), (ACTIV, (6, 1, 7, 2)), (PSD, (6, 1, 7, 2)),
              (METAL1, (0, -10, 0.2, -9.8))]
    result, figures = run_check(write_gds(tmp_path / "no_tie.gds", shapes))
    assert result.returncode == 1
    assert "lu_b_margin_um" not in figures
    assert "no substrate tie" in result.stderr


# ----------------------------------------------------------------------------
# Wide-line space
# ----------------------------------------------------------------------------
def test_metal2_wide_space_violation(tmp_path):
    result, figures = run_check(write_gds(tmp_path / "metal2.gds", BASE + pair(METAL2, 0.5, 0.20, 2.0)))
    assert result.returncode == 1
    assert figures["m2_e_margin_um"] == pytest.approx(-0.04, abs=0.002)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.04, abs=0.002)
    assert figures["lu_b_margin_um"] == pytest.approx(5.0, abs=0.003)
    assert "M2.e" in result.stderr


def test_ten_um_lines_need_0p6_um(tmp_path):
    result, figures = run_check(write_gds(tmp_path / "metal3.gds", BASE + pair(METAL3, 12.0, 0.50, 12.0, y=-60)))
    assert result.returncode == 1
    assert figures["m3_f_margin_um"] == pytest.approx(-0.10, abs=0.002)
    assert figures["m3_e_margin_um"] == pytest.approx(0.26, abs=0.002)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.10, abs=0.002)


def test_topmetal2_wide_space(tmp_path):
    result, figures = run_check(write_gds(tmp_path / "tm2.gds", BASE + pair(TOPMETAL2, 6.0, 4.0, 60.0, y=-100)))
    assert result.returncode == 1
    assert figures["tm2_br_margin_um"] == pytest.approx(-1.0, abs=0.002)

    # a run of 40 um is below the 50 um the rule needs
    result, figures = run_check(write_gds(tmp_path / "tm2_short.gds", BASE + pair(TOPMETAL2, 6.0, 4.0, 40.0, y=-100)))
    assert result.returncode == 0, result.stderr
    assert "tm2_br_margin_um" not in figures
    assert "tm2_br: no neighbour" in result.stdout


def test_narrow_and_short_pairs_are_not_flagged(tmp_path):
    shapes = (BASE + pair(METAL1, 0.28, 0.20, 5.0) + pair(METAL1, 0.30, 0.20, 5.0, x=5)
              + pair(METAL2, 0.38, 0.22, 5.0) + pair(METAL2, 0.5, 0.20, 0.9, x=5))
    result, figures = run_check(write_gds(tmp_path / "narrow.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert "m1_e: no Metal1 line wider than 0.3 um" in result.stdout
    assert "m1_e_margin_um" not in figures
    assert "m2_e_margin_um" not in figures
    assert figures["lu_b_margin_um"] == pytest.approx(5.0, abs=0.003)


# ----------------------------------------------------------------------------
# Inputs that can't be judged
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("dropped, name", [(PSD, "pSD"), (METAL1, "Metal1"), (NWELL, "NWell"), (ACTIV, "Activ")])
def test_missing_needed_layer_fails(tmp_path, dropped, name):
    shapes = [shape for shape in BASE if shape[0] != dropped]
    result, figures = run_check(write_gds(tmp_path / "missing.gds", shapes))
    assert result.returncode == 2
    assert name in result.stderr
    assert not figures


def test_garbled_and_missing_files_fail(tmp_path):
    good = write_gds(tmp_path / "good.gds", BASE)
    with open(good, "rb") as handle:
        content = handle.read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(content[: len(content) // 2])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    for path in (truncated, noise, tmp_path / "absent.gds"):
        result, figures = run_check(path)
        assert result.returncode == 2, path
        assert "rule_check:" in result.stderr
        assert not figures


def test_empty_layout_has_no_top_cell(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result, _ = run_check(path)
    assert result.returncode == 2
    assert "no top cell" in result.stderr
