#!/usr/bin/env python3
"""Check the latch-up tie distance (LU.b) and the wide-line spacing rules on a GDS."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH = 20.0

# layer, width above which a line is wide, least space beside it, run above which it applies
WIDE_SPACING = [
    ("Metal1", 0.30, 0.22, 1.0),
    ("Metal2", 0.39, 0.24, 1.0),
    ("Metal3", 0.39, 0.24, 1.0),
    ("Metal4", 0.39, 0.24, 1.0),
    ("Metal5", 0.39, 0.24, 1.0),
    ("Metal1", 10.0, 0.60, 10.0),
    ("Metal2", 10.0, 0.60, 10.0),
    ("Metal3", 10.0, 0.60, 10.0),
    ("Metal4", 10.0, 0.60, 10.0),
    ("Metal5", 10.0, 0.60, 10.0),
    ("TopMetal2", 5.0, 5.0, 50.0),
]
NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def layer_map(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be read")
        path = Path(root) / LAYER_FILE
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"layer map {path}: {error}") from error
    pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text)
    found = {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}
    layers = {}
    for name in NAMES:
        if f"{name}.drawing" not in found:
            raise RuleError(f"layer map {path}: no {name}.drawing")
        layers[name] = found[f"{name}.drawing"]
    if "nSD.block" not in found:
        raise RuleError(f"layer map {path}: no nSD.block")
    layers["nSD.block"] = found["nSD.block"]
    return layers


def read_layout(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell {top}")
    elif len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
    else:
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell, layers, reach=TIE_REACH):
    """N+ area outside an n-well that lies more than reach um from a contacted p+ tie."""
    dbu = layout.dbu
    nwell = region(layout, cell, layers["NWell"])
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    nplus = activ - psd - region(layout, cell, layers["nSD.block"]) - nwell
    ties = (activ & psd - nwell).interacting(region(layout, cell, layers["Cont"]))
    radius = int(round(reach / dbu))

    # a 256-gon inside the circle, so the reach is never overstated (by at most 4 nm short)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    covered = ties.minkowski_sum(disc) if not ties.is_empty() else db.Region()
    far = nplus - covered
    return [box_um(polygon.bbox(), dbu) for polygon in far.each()]


def wide_spacing(layout, cell, layers, name, width, space, run):
    """Places where a line wider than width um has another edge nearer than space um over a run above run um."""
    dbu = layout.dbu
    metal = region(layout, cell, layers[name])
    if metal.is_empty():
        return []
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection)
    rim = wide.sized(1)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            along = db.Edges(edge).inside_part(rim)
            length = sum(part.length() for part in along.each())
            if length * dbu > run + 1e-9:
                gap = pair.distance() * dbu
                found.append((round(gap, 4), round(length * dbu, 3), box_um(pair.bbox(), dbu)))
                break
    return found


def box_um(box, dbu):
    return tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


def check(path, top=None, layer_file=None):
    """Return (lines, violations) for one layout."""
    layers = layer_map(layer_file)
    layout, cell = read_layout(path, top)
    lines, violations = [], 0

    far = tie_distance(layout, cell, layers)
    violations += len(far)
    lines.append(f"LU.b N+ farther than {TIE_REACH:g} um from a p+ tie: {len(far)}")
    lines += [f"  N+ at {place}" for place in far]

    for name, width, space, run in WIDE_SPACING:
        found = wide_spacing(layout, cell, layers, name, width, space, run)
        violations += len(found)
        lines.append(f"{name} space under {space:g} um beside lines wider than {width:g} um, run above {run:g} um: {len(found)}")
        for gap, length, place in sorted(found):
            lines.append(f"  {gap:g} um over {length:g} um at {place}")
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has several")
    args = parser.parse_args(argv)
    try:
        lines, violations = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"rules: {violations} violations in {args.gds}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
