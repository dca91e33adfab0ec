"""Runlad core GDS finishing and picture."""

import sys

import klayout.db as db
import klayout.lay as lay

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    """Cover every rppd body and its heads with EXTBlock, which Magic leaves out."""
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    bodies = (poly + marker).merged().interacting(marker)
    if bodies.is_empty():
        raise SystemExit("finish_gds: no rppd body found under the resistor marker")
    block = bodies.sized(200)  # 0.2 um in the 1 nm database unit, above the 0.18 um rule
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    return bodies.count()


def picture(gds, path, lyp):
    """Write a small PNG of the whole core."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 640, 670)


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    print(f"finish_gds: EXTBlock over {count} rppd bodies")
    layout.write(target)
    print(f"finish_gds: wrote {target}")
    if len(sys.argv) > 4:
        picture(target, sys.argv[3], sys.argv[4])
        print(f"finish_gds: wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
