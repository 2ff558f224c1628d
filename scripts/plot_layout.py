#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  Draws the PNG of a block layout
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype, fill and frame colours, dither pattern, name
LAYERS = [
    (31, 0, 0xDCEDC8, 0x689F38, 0, "NWell"),
    (1, 0, 0x66BB6A, 0x1B5E20, 0, "Activ"),
    (5, 0, 0xE53935, 0xB71C1C, 5, "GatPoly"),
    (8, 0, 0x1E88E5, 0x0D47A1, 2, "Metal1"),
    (10, 0, 0x8E24AA, 0x4A148C, 2, "Metal2"),
    (30, 0, 0xFB8C00, 0xE65100, 2, "Metal3"),
    (50, 0, 0x00ACC1, 0x006064, 2, "Metal4"),
    (67, 0, 0xFDD835, 0xF57F17, 2, "Metal5"),
    (36, 0, 0x8D6E63, 0x3E2723, 1, "MIM"),
    (126, 0, 0x9E9E9E, 0x212121, 3, "TopMetal1"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a block's layout as a PNG.")
    parser.add_argument("--cell", default="casrail_input")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/CELL_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    args.gds = args.gds or str(ROOT / "build" / "layout" / f"{args.cell}.gds")
    args.out = args.out or str(ROOT / "doc" / f"{args.cell}_layout.png")

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        print(f"plot_layout: the klayout module is missing ({error})", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"plot_layout: {gds} holds no cell {args.cell}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    if box.empty():
        print(f"plot_layout: cell {args.cell} is empty", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(str(gds), True)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for layer, datatype, fill, frame, dither, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    height = int(args.width * (box.height() + 2) / (box.width() + 2))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 0, 0, 0, db.DBox(), False)
    size = out.stat().st_size
    print(f"plot_layout: wrote {out} ({size // 1024} KB, {box.width():.1f} um by {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
