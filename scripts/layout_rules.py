#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype) OF THE SG13G2 LAYER TABLE
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES IN UM
LU_B = 20.0  # LU.b, N+ Activ in PWell to a pSD tie, at most

# rule: (wider than, parallel run above, minimum space)
WIDE_SPACING = {
    "M1.e": (0.3, 1.0, 0.22),
    "M1.f": (10.0, 10.0, 0.6),
    "Mn.e": (0.39, 1.0, 0.24),
    "Mn.f": (10.0, 10.0, 0.6),
    "TM2.bR": (5.0, 50.0, 5.0),
}
WIDE_RULES_OF = {
    "Metal1": ("M1.e", "M1.f"),
    "Metal2": ("Mn.e", "Mn.f"),
    "Metal3": ("Mn.e", "Mn.f"),
    "Metal4": ("Mn.e", "Mn.f"),
    "Metal5": ("Mn.e", "Mn.f"),
    "TopMetal2": ("TM2.bR",),
}

# The tie is grown by a polygon inscribed in the LU.b circle, so the check
# errs on the strict side by at most 20 um * (1 - cos(pi/256)), about 1.5 nm.
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} of {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return round(value / layout.dbu)


def where(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


# LU.B

def check_latchup(layout, top):
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        return None, [], f"no Activ {ACTIV[0]}/{ACTIV[1]} in {top.name}"

    psd = region(layout, top, PSD)
    substrate = (db.Region(top.bbox()) - region(layout, top, NWELL)
                 - region(layout, top, PWELL_BLOCK))
    n_activ = (activ - psd - region(layout, top, NSD_BLOCK)) & substrate
    ties = (activ & psd & substrate).merged()

    radius = um(layout, LU_B)
    circle = db.Polygon([
        db.Point(math.trunc(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 math.trunc(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = (n_activ - reach).merged()

    lines = [f"LU.b: N+ Activ {where(layout, polygon.bbox())} is farther than "
             f"{LU_B:g} um from a pSD tie" for polygon in far.each()]
    note = f"{n_activ.merged().count()} N+ areas in PWell, {ties.count()} ties"
    return len(lines), lines, note


# WIDE-METAL SPACING

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def check_wide_metal(layout, top):
    lines = []
    drawn = []
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        drawn.append(name)
        metal.merge()
        for rule in WIDE_RULES_OF[name]:
            width, run, space = WIDE_SPACING[rule]
            half = um(layout, width) // 2
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # Shielding is off, because with it a wide neighbour's own edge
            # hides the space between two wide lines and no pair is found.
            pairs = metal.separation_check(
                wide, um(layout, space), metrics=db.Metrics.Euclidian,
                min_projection=um(layout, run) + 1, shielded=False)

            # A pair of wide lines is found once from each side
            seen = set()
            for pair in pairs.each():
                key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
                if key in seen:
                    continue
                seen.add(key)
                lines.append(f"{rule} on {name}: space {pair.distance() * layout.dbu:.3f} um "
                             f"< {space:g} um at {where(layout, pair.bbox())}")
    if not drawn:
        return None, [], f"no metal layer in {top.name}"
    return len(lines), lines, "checked " + ", ".join(drawn)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    status = 0
    checks = (("LU.b", check_latchup), ("wide-metal spacing", check_wide_metal))
    for title, check in checks:
        count, lines, note = check(layout, top)
        if count is None:
            print(f"{title}: not measured, {note}")
            status = 2
            continue
        plural = "" if count == 1 else "s"
        print(f"{title}: {count} violation{plural} ({note})")
        for line in lines:
            print(f"  {line}")
        if count and not status:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
