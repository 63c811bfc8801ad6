# ============================================================================
# test_plot_layout.py  Layout picture size, colours and missing input
# ============================================================================
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "plot_layout.py")

# Metal1.drawing colour of the kit's layer file
METAL1_COLOUR = 0xff39bfff


def run_plot(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def test_tiny_layout_renders_in_kit_colours(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TINY")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 4))
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(2, 6, 8, 10))
    gds = tmp_path / "tiny.gds"
    png = tmp_path / "tiny.png"
    layout.write(str(gds))

    result = run_plot(gds, png)
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size < 300_000
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 1000
    # 20 by 10 um drawing plus margins and the scale bar
    assert 500 < image.height() < 700
    pixels = [image.pixel(x, y) for x in range(0, image.width(), 2) for y in range(0, image.height(), 2)]
    assert pixels.count(METAL1_COLOUR) > 200


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "none.png"
    result = run_plot(tmp_path / "absent.gds", png)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not png.exists()
