import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
NEEDED = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing",
          "Cont.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing"]

# LU.b (um)
TIE_REACH = 20.0
DISK_SIDES = 360                  # a 20 um disk within 1 nm

# WIDE-LINE SPACE (layer, width above, run above, space, all um)
WIDE_CASES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_CASES += [(f"Metal{n}", width, run, space) for n in (2, 3, 4, 5)
               for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
WIDE_CASES += [("TopMetal2", 5.0, 50.0, 5.0)]
SEARCH = 10.0                     # spaces beyond this are not looked for


class RuleError(Exception):
    pass


def kit_layers(table=LAYER_TABLE, needed=NEEDED, error=RuleError):
    """The layer and datatype of each name in needed, from the kit's KLayout layer table (its stream
    map, sg13g2.map, lists only the routing layers); layout/straps.py reads its own layers here too,
    raising its own error."""
    try:
        root = ElementTree.parse(table).getroot()
    except (OSError, ElementTree.ParseError) as problem:
        raise error(f"cannot read the kit's layer table {table}: {problem}")
    numbers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source.split("@")[0]):
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name in needed if name not in numbers]
    if missing:
        raise error(f"{table} has no {', '.join(missing)}")
    return {name: numbers[name] for name in needed}


def read_gds(path, numbers, netlist=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path} is missing: run make gds")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells")
    if netlist is not None:
        same_cell(netlist, tops[0].name)
    return regions(layout, tops[0], numbers), layout.dbu


def same_cell(netlist, name):
    # The netlist extracted from this layout must define its top cell, so that the figures belong
    # to the cell that the sign-off simulates.
    try:
        with open(netlist) as text:
            cells = [line.split()[1] for line in text if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    except OSError as error:
        raise RuleError(f"cannot read the netlist {netlist}: {error}")
    if name not in cells:
        raise RuleError(f"the netlist {netlist} defines no {name}, only {', '.join(cells) or 'nothing'}")


def regions(layout, cell, numbers):
    # Shapes are copied out: a region made straight from a shape iterator reads the layout
    # lazily, and comes back empty once the layout is gone.
    shapes = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
        shapes[name.split(".drawing")[0]] = region
    shapes["extent"] = db.Region(cell.bbox())
    return shapes


# LU.b
# Derivations follow the kit's deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc, common derivations,
# and rule_decks/feol/7_2_latchup.drc). The deck passes a whole N+ area that touches the grown tie
# anywhere, and counts any p+ Activ in the p-well as a tie, so here every part of the area is held
# to the distance and a tie must carry a contact under Metal1.
def disk(radius):
    corner = radius / math.cos(math.pi / DISK_SIDES)
    return db.Polygon([db.Point(round(corner * math.cos(2 * math.pi * (k + 0.5) / DISK_SIDES)),
                                round(corner * math.sin(2 * math.pi * (k + 0.5) / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def grown(ties, distance):
    # The tie grown by a disk. A box grown and rounded is its exact sum with the disk, and is
    # a thousand times faster than KLayout's general Minkowski sum.
    if distance <= 0:
        return ties
    pieces = db.Region()
    for piece in ties.decompose_trapezoids_to_region().each():
        if piece.is_box():
            pieces.insert(db.Polygon(piece.bbox().enlarged(distance, distance)).round_corners(0, distance, DISK_SIDES))
        else:
            pieces.insert(piece.minkowski_sum(disk(distance), False))
    return pieces.merged()


def latchup(shapes, dbu):
    digisub_gap = shapes["DigiSub"] - shapes["DigiSub"].sized(-1)
    pwell = shapes["extent"] - shapes["PWell.block"] - shapes["NWell"] - digisub_gap
    n_plus = (shapes["Activ"] - (shapes["pSD"] + shapes["nSD.block"])) & pwell
    p_tap = (shapes["Activ"] & shapes["pSD"]) & pwell
    ties = p_tap.interacting(shapes["Cont"] & shapes["Metal1"])
    if n_plus.is_empty():
        return {"areas": 0, "ties": ties.count(), "worst": 0.0, "violations": 0}
    if ties.is_empty():
        return {"areas": n_plus.count(), "ties": 0, "worst": math.inf, "violations": n_plus.count()}

    reach = round(TIE_REACH / dbu)
    far = n_plus - grown(ties, reach)
    low, high = (reach, (n_plus + ties).bbox().perimeter()) if not far.is_empty() else (0, reach)
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return {"areas": n_plus.count(), "ties": ties.count(), "worst": high * dbu, "violations": far.count()}


# WIDE-LINE SPACE
# Checked unshielded: shielded, as in the kit's deck, the edge of a second wide line stands
# between it and the first, so two wide lines closer than the rule pass.
def wide_space(shapes, dbu):
    found = {}
    for name, width, run, space in WIDE_CASES:
        metal = shapes[name].merged()
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        entry = found.setdefault(name, {"wide": False, "markers": db.Region(), "smallest": math.inf})
        if wide.is_empty():
            continue
        entry["wide"] = True
        limits = {"min_projection": round(run / dbu) + 1, "shielded": False}
        faults = metal.separation_check(wide, round(space / dbu), **limits)
        entry["markers"] += faults.polygons(1)
        for pair in metal.separation_check(wide, round(SEARCH / dbu), **limits).each():
            entry["smallest"] = min(entry["smallest"], pair.distance() * dbu)
    return {name: {"wide": entry["wide"], "violations": entry["markers"].merged().count(),
                   "smallest": entry["smallest"]} for name, entry in found.items()}


# REPORT
def main(arguments):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds", nargs="?", default="build/gds/ea.gds")
    parser.add_argument("--netlist", help="the netlist extracted from the same layout")
    options = parser.parse_args(arguments)
    path = options.gds
    try:
        shapes, dbu = read_gds(path, kit_layers(), options.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    lu_b = latchup(shapes, dbu)
    spaces = wide_space(shapes, dbu)
    wide_layers = [name for name, entry in spaces.items() if entry["wide"]]
    if lu_b["areas"] == 0 and not wide_layers:
        print(f"rules: {path} has no N+ area outside a well and no wide line, so nothing was measured",
              file=sys.stderr)
        return 2

    if lu_b["areas"] == 0:
        print("lu_b: no N+ area outside a well")
    else:
        print(f"lu_b: {lu_b['areas']} N+ areas outside a well, {lu_b['ties']} substrate ties")
    if math.isinf(lu_b["worst"]):
        print("lu_b: N+ areas and no substrate tie at all")
        print(f"lu_b_violations = {lu_b['violations']}")
        return 1
    print(f"lu_b_worst_um = {lu_b['worst']:.3f}")
    print(f"lu_b_violations = {lu_b['violations']}")

    print(f"wide_space_violations = {sum(entry['violations'] for entry in spaces.values())}")
    for name, entry in spaces.items():
        if entry["violations"]:
            print(f"wide_space: {entry['violations']} on {name}")
    if not wide_layers:
        print("wide_space_layer: none, no wide line on any checked metal")
        return 0
    layer = min(wide_layers, key=lambda name: spaces[name]["smallest"])
    if math.isinf(spaces[layer]["smallest"]):
        print(f"wide_space_layer: none, no neighbour within {SEARCH} um of a wide line on {', '.join(wide_layers)}")
        return 0
    print(f"wide_space_worst_um = {spaces[layer]['smallest']:.3f}")
    print(f"wide_space_layer: {layer} (wide lines on {', '.join(wide_layers)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
