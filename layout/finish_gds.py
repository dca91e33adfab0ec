"""Runlad core GDS finishing, the figures measured on it, and its picture."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# The kit's rules for the space beside a wide line: figure, layers, width and run that must be passed, in um
WIDE_CLASSES = [
    ("wide_space_metal1_um", ["Metal1"], 0.3, 1.0),  # M1.e
    ("wide_space_metal2to5_um", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0),  # Mn.e
    ("wide10_space_metal_um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0),  # M1.f, Mn.f
    ("wide_space_topmetal2_um", ["TopMetal2"], 5.0, 50.0),  # TM2.bR
]
WIDE_SEARCH_UM = 10.0  # pairs farther apart are not measured, and a class with none stops the build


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


def merged(layout, layer):
    """Give one layer of every placed cell, merged."""
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def tie_distance(layout):
    """Give the largest distance in um from N+ Activ outside NWell to a substrate tie, to 0.1 um."""
    activ, psd, nwell = merged(layout, ACTIV), merged(layout, PSD), merged(layout, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise SystemExit("finish_gds: no N+ area outside NWell to measure")
    if ties.is_empty():
        raise SystemExit("finish_gds: no substrate tie found")

    # Grow the ties until they cover every N+ area, in 0.1 um steps after a 1 um search
    def covered(um):
        return (nplus - ties.sized(int(round(um * 1000)))).is_empty()

    coarse = 1
    while not covered(coarse):
        coarse += 1
        if coarse > 100:
            raise SystemExit("finish_gds: an N+ area lies over 100 um from any tie")
    fine = coarse - 1.0
    while not covered(fine):
        fine += 0.1
    return fine, nplus.count()


def wide_spaces(layout):
    """Give each class's smallest space in um beside a wide line, and where it lies.

    A line is wide where it passes the class's width, so the part that an
    opening by half that width keeps. Every pair of facing edges closer than
    WIDE_SEARCH_UM, one of them on a wide part, whose projection on each other
    passes the run is measured, over the merged metal of every placed cell.
    No edge shields another, so a wide part's edge is measured also where an
    edge of its own polygon lies on it.
    """
    dbu = layout.dbu
    metals = {layer: merged(layout, numbers) for layer, numbers in METALS.items()}
    figures = []
    for name, layers, wide, run in WIDE_CLASSES:
        half = int(round(wide / 2 / dbu))
        smallest = None
        for layer in layers:
            metal = metals[layer]
            wide_part = metal.sized(-half).sized(half)
            pairs = metal.separation_check(wide_part, int(round(WIDE_SEARCH_UM / dbu)), False,
                                           db.Metrics.Euclidian, None, int(round(run / dbu)) + 1, None, False)
            for pair in pairs.each():
                space = pair.distance() * dbu
                if smallest is None or space < smallest[0]:
                    centre = pair.bbox().center()
                    smallest = (space, layer, centre.x * dbu, centre.y * dbu)
        if smallest is None:
            raise SystemExit(f"finish_gds: no wide line of class {name} lies within {WIDE_SEARCH_UM} um of another")
        figures.append((name, *smallest))
    return figures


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

    # Add the tie distance and the spaces beside wide lines, measured over every placed cell, to the script's figures
    distance, areas = tie_distance(layout)
    print(f"finish_gds: {areas} N+ areas, each within {distance:.1f} um of a substrate tie")
    spaces = wide_spaces(layout)
    for name, space, layer, x, y in spaces:
        print(f"finish_gds: {name} {space:.3f} um on {layer} at ({x:.3f}, {y:.3f})")
    with open(os.path.join(os.path.dirname(target), "runlad_core.figures"), "a") as figures:
        figures.write(f"tie_distance_um = {distance:.4g}\n")
        for name, space, layer, x, y in spaces:
            figures.write(f"{name} = {space:.4g}\n")
    layout.write(target)
    print(f"finish_gds: wrote {target}")
    if len(sys.argv) > 4:
        picture(target, sys.argv[3], sys.argv[4])
        print(f"finish_gds: wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
