#------------------------------------------------------------------------------
# picture.py  Small PNG of a drawn cell
#------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def layer_properties():
    folders = [Path(folder) for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
    folders.append(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout")
    for folder in folders:
        for candidate in (folder / "tech/sg13g2.lyp", folder / "sg13g2.lyp"):
            if candidate.is_file():
                return candidate
    return None


def main():
    parser = argparse.ArgumentParser(description="Draw build/layout/CELL.gds to a PNG.")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--size", type=int, default=440, help="longer side in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="draw only this part of the cell (um)")
    args = parser.parse_args()

    gds = ROOT / "build" / "layout" / f"{args.cell}.gds"
    if not gds.is_file():
        sys.exit(f"picture.py: no {gds}")

    # Stipples are left out, which keeps a full tile under about 60 kB.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("no-stipple", "true")
    index = view.load_layout(str(gds), True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))

    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"picture.py: {gds} holds no cell {args.cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    box = top.dbbox()
    if args.window:
        box = db.DBox(*args.window)
    scale = args.size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image_with_options(args.output, width, height, 0, 1, 0, box, False)
    print(f"{args.output}: {width} x {height} pixels, {Path(args.output).stat().st_size} bytes")


if __name__ == "__main__":
    main()
