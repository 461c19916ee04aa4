#!/usr/bin/env python3
"""plot_layout: a small PNG of vepod_ctrl's routed layout, drawn from the flow's final GDS.

Draws the GDS (6_final.gds of the flow bench's run, benches/flow/flow.py) with KLayout's layout
view and the kit's layer properties ($FLOW_HOME/platforms/asap7/KLayout/asap7.lyp), all levels of
hierarchy, the whole die, at a fixed size, and writes the PNG. Only the routing layers M3 to M7
are drawn (--layers: GDS layer numbers), as solid colour, so that the wires show over the rows of
cells rather than the fill cells' and tap cells' shapes. Runs under a Python that has the
klayout module ($PYTHON_EXE on this machine), not the project's .venv.

Usage: $PYTHON_EXE scripts/plot_layout.py GDS PNG [--width PX] [--layers 30,40,50,60,70]
Exit status 1 when the GDS or the layer properties are missing, the GDS holds no top cell or
nothing visible, or the PNG was not written.
"""
from __future__ import annotations

import argparse
import os
import pathlib
import sys


# one strong colour a layer, in the order of the layers' numbers: blue, red, green, orange, purple, grey
PALETTE = (0x2050e0, 0xd02828, 0x189040, 0xe08010, 0x8030c0, 0x606060)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=900)
    # the kit's GDS numbers of M3, M4, M5, M6 and M7 (its layer properties file); M2, under
    # nearly every cell, would cover the picture
    ap.add_argument("--layers", default="30,40,50,60,70")
    ap.add_argument("--lyp", default=os.path.join(os.environ.get("FLOW_HOME", ""),
                                                  "platforms", "asap7", "KLayout", "asap7.lyp"),
                    help="the kit's layer properties (default: under $FLOW_HOME)")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME") and "--lyp" not in (argv or sys.argv):
        print("plot_layout: FLOW_HOME is not set and no --lyp given", file=sys.stderr)
        return 1
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as e:
        print(f"plot_layout: no klayout module in {sys.executable}: {e}", file=sys.stderr)
        return 1
    gds, png, lyp = pathlib.Path(a.gds), pathlib.Path(a.png), pathlib.Path(a.lyp)
    for p in (gds, lyp):
        if not p.is_file():
            print(f"plot_layout: no file {p}", file=sys.stderr)
            return 1
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {gds} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        print(f"plot_layout: {top.name} is empty", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    # a white page without texts, grid or ruler: the cells' and wires' shapes only
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"),
                       ("grid-visible", "false"), ("grid-show-ruler", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    keep = {int(n) for n in a.layers.split(",") if n.strip()}
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        visible = props.source_layer in keep
        props.visible = visible
        if visible:
            props.dither_pattern = 0          # solid, in a colour of its own
            colour = PALETTE[sorted(keep).index(props.source_layer) % len(PALETTE)]
            props.fill_color = props.frame_color = colour
            shown += 1
        view.set_layer_properties(it, props)
        it.next()
    if not shown:
        print(f"plot_layout: none of the layers {sorted(keep)} is in {lyp}", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(a.width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), a.width, height)
    if not png.is_file() or png.stat().st_size == 0:
        print(f"plot_layout: {png} was not written", file=sys.stderr)
        return 1
    print(f"plot_layout: {top.name}, {box.width():.1f} x {box.height():.1f} um, "
          f"{a.width} x {height} px -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
