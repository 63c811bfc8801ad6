#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Draw a GDS to a PNG in the kit's colours
# ============================================================================
import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

USAGE = """\
Draws the top cell of a GDS, flattened and with every layer visible, in the
layer colours of the kit (sg13g2.lyp under $PDK_ROOT), zoomed to fit, with a
scale bar below it. Exit status 2 when the GDS or the layer file can't be
read."""

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_FILE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


class PlotError(Exception):
    pass


def scale_length(span):
    # round 1-2-5 length near a fifth of the drawing
    target = span / 5
    decade = 10 ** math.floor(math.log10(target))
    for factor in (5, 2, 1):
        if factor * decade <= target:
            return factor * decade
    return decade


def plot(gds, png, width, scale_bar, label):
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no such file")
    if not os.path.isfile(LAYER_FILE):
        raise PlotError(f"{LAYER_FILE}: layer file of the kit not found (is PDK_ROOT set?)")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PlotError(f"{gds}: not a readable GDS ({str(error).split(' in Layout.read')[0]})") from None
    if len(layout.top_cells()) != 1:
        raise PlotError(f"{gds}: {len(layout.top_cells())} top cells, expected one")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: the top cell is empty")

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("ruler-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_FILE, 0, True)
    view.remove_unused_layers()
    layers = view.begin_layers()
    while not layers.at_end():
        layers.current().visible = True
        layers.next()
    view.max_hier()

    # frame with room for the scale bar below the drawing
    margin = 0.04 * max(box.width(), box.height())
    per_pixel = max(box.width() + 2 * margin, (box.height() + 2 * margin) / 2) / width
    bottom = box.bottom - margin - (40 * per_pixel if scale_bar else 0)
    frame = db.DBox(box.left - margin, bottom, box.right + margin, box.top + margin)
    height = max(100, min(2 * width, round(width * frame.height() / frame.width())))

    if scale_bar:
        length = scale_length(box.width())
        ruler = lay.Annotation()
        ruler.p1 = db.DPoint(box.left, box.bottom - margin - 25 * per_pixel)
        ruler.p2 = db.DPoint(box.left + length, box.bottom - margin - 25 * per_pixel)
        ruler.style = lay.Annotation.StyleRuler
        ruler.main_position = lay.Annotation.PositionP1
        ruler.main_xalign = lay.Annotation.AlignLeft
        ruler.fmt = f"{length:g} um" + (f"   {label}" if label else "")
        view.insert_annotation(ruler)

    view.zoom_box(frame)
    view.save_image_with_options(png, width, height, 0, 1, 0, frame, False)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_layout.py", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels (default 1000)")
    parser.add_argument("--no-scale-bar", action="store_true", help="leave out the scale bar")
    parser.add_argument("--label", default="", help="text written beside the scale bar")
    options = parser.parse_args(arguments)
    try:
        plot(options.gds, options.png, options.width, not options.no_scale_bar, options.label)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
