#!/usr/bin/env python3
"""Render a GDS to a small PNG: python layout_png.py IN.gds OUT.png [--window x1 y1 x2 y2] [--width PX]"""
import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom up, with fill colours
LAYERS = [
    ((64, 20), 0x2060ff, "nwell"),
    ((65, 20), 0x30c030, "diff"),
    ((65, 44), 0x60e060, "tap"),
    ((66, 20), 0xe03030, "poly"),
    ((67, 20), 0xa040ff, "li"),
    ((68, 20), 0x4080ff, "met1"),
    ((69, 20), 0xff60c0, "met2"),
    ((70, 20), 0x40e0e0, "met3"),
    ((71, 20), 0xffb020, "met4"),
    ((89, 44), 0xc0c0c0, "capm"),
]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
parser.add_argument("--window", type=float, nargs=4)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(args.gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.name = name
    view.insert_layer(view.end_layers(), props)

layout = view.cellview(index).layout()
box = layout.top_cell().dbbox()
if args.window:
    box = db.DBox(*args.window)
height = max(1, int(args.width * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
