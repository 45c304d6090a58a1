# Generates the layout pictures of the drawn blocks for the datasheet: doc/layout_*.png
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ("floating_shifter", "high_predriver", "low_predriver", "output_stage", "floating_rail", "logic_rail",
          "input_shifter", "nonoverlap", "control", "bias", "pulser")
LONG_SIDE = 900
MARGIN = 0.12
MARKERS = {"64/20", "64/18", "75/20", "93/44", "94/20", "95/20"}


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set; it should point at the folder that holds sky130A")
    klayout = Path(root) / "sky130A" / "libs.tech" / "klayout"
    path = klayout / "tech" / "sky130A.lyp"
    if path.is_file():
        return path
    found = sorted(klayout.rglob("sky130A.lyp")) if klayout.is_dir() else []
    if not found:
        raise PictureError(f"no sky130A.lyp under {klayout}")
    return found[0]


def outline_markers(view):
    # Well and implant layers cover most of a block and their hatching buries the devices at
    # this size, so they are drawn as outlines only.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source.split("@")[0] in MARKERS:
            properties.dither_pattern = 1
            properties.width = 1
            view.set_layer_properties(layers, properties)
        layers.next()


def ruler(view, start, end, text, xalign, yalign):
    annotation = lay.Annotation()
    annotation.p1 = start
    annotation.p2 = end
    annotation.fmt = text
    annotation.style = lay.Annotation.StyleArrowBoth
    annotation.main_position = lay.Annotation.PositionCenter
    annotation.main_xalign = xalign
    annotation.main_yalign = yalign
    view.insert_annotation(annotation)


def scale_rulers(view, box, dbu):
    width = box.width() * dbu
    height = box.height() * dbu
    offset = 0.04 * max(width, height)
    left = box.left * dbu
    bottom = box.bottom * dbu

    ruler(view, db.DPoint(left, bottom - offset), db.DPoint(left + width, bottom - offset),
          f"{round(width, 3):g} um", lay.Annotation.AlignCenter, lay.Annotation.AlignTop)
    ruler(view, db.DPoint(left - offset, bottom), db.DPoint(left - offset, bottom + height),
          f"{round(height, 3):g} um", lay.Annotation.AlignRight, lay.Annotation.AlignCenter)


def render(gds, lyp, png):
    # view
    view = lay.LayoutView()
    view.set_config("drawing-workers", "1")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "3")

    # layout and colours
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot be read: {error}") from error
    # Layers missing from the kit's table get default colours rather than being left out.
    view.load_layer_props(str(lyp), True)
    outline_markers(view)

    # top cell, all levels
    cellview = view.cellview(index)
    top = cellview.layout().top_cells()
    if len(top) != 1:
        raise PictureError(f"{gds}: expected one top cell, found {len(top)}")
    cellview.cell = top[0]
    view.max_hier()

    dbu = cellview.layout().dbu
    box = top[0].bbox()
    if box.empty():
        raise PictureError(f"{gds}: top cell {top[0].name} is empty")

    # scale
    scale_rulers(view, box, dbu)

    # framing
    frame = box.to_dtype(dbu)
    pad = MARGIN * max(frame.width(), frame.height())
    frame = frame.enlarged(pad, pad)
    frame.left -= pad
    if frame.width() >= frame.height():
        size = (LONG_SIDE, round(LONG_SIDE * frame.height() / frame.width()))
    else:
        size = (round(LONG_SIDE * frame.width() / frame.height()), LONG_SIDE)

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), size[0], size[1], 0, 2, 0, frame, False)
    return box.width() * dbu, box.height() * dbu


def main():
    parser = argparse.ArgumentParser(description="Render doc/layout_<block>.png for each drawn block.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder with the block GDS files")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the pictures")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw (all)")
    args = parser.parse_args()

    try:
        unknown = [block for block in args.blocks if block not in BLOCKS]
        if unknown:
            raise PictureError(f"not a drawn block: {', '.join(unknown)}")
        lyp = layer_properties()
        missing = [block for block in args.blocks if not (args.gds / f"{block}.gds").is_file()]
        if missing:
            names = ", ".join(f"{block}.gds" for block in missing)
            raise PictureError(f"missing in {args.gds}: {names} (run make gds)")
        for block in args.blocks:
            png = args.out / f"layout_{block}.png"
            width, height = render(args.gds / f"{block}.gds", lyp, png)
            print(f"{png}: {block}, {width:g} x {height:g} um, {png.stat().st_size // 1024} kB")
    except PictureError as error:
        print(f"layout_pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
