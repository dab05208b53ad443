"""Substrate-tie distance (LU.b) and spacing beside wide metal on an SG13G2 GDS"""

import math
import os
import sys

import klayout.db as db

# layers (layer, datatype) of the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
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

# LU.b, in um
TIE_DISTANCE = 20.0

# Spacing beside a wide line: kit rule, layer, width, parallel run, space (um).
# A line is wide where it is strictly wider than the width, and the run must
# be strictly longer than the run, as in the kit's M1.e, Mn.e, Mn.f and TM2.bR.
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path} has no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:5])
        raise CheckError(f"{path} has {len(tops)} top cells ({names}, ...), name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    # Vertices lie outside the circle, so the sized ties cover every point
    # within the radius. Enough vertices keep the excess below half a grid step.
    count = 8 * math.ceil(math.pi * math.sqrt(max(radius, 1)) / 8 + 1)
    outer = radius / math.cos(math.pi / count)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / count)),
                                round(outer * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def convex(region):
    # Minkowski sums of convex pieces are far faster than of polygons with
    # holes (a guard ring), and merging would join the pieces again.
    pieces = region.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def farthest(area, ties, low, high):
    """Largest distance from a point of area to the ties, in dbu, and that point.

    The distance must lie in (low, high]. Bisection on the sized ties.
    """
    for _ in range(64):
        if high - low <= 1:
            break

        # The farthest point stays in the part left over at low, and its
        # nearest tie lies within high of that part, so both shrink as we go.
        # The probe grows from 1000 grid steps because large disks over a
        # whole block are slow.
        near = ties.interacting(db.Region(area.bbox().enlarged(high, high)))
        near.merged_semantics = False
        middle = min((low + high) // 2, max(2 * low, 1000))
        left = area - near.minkowski_sum(disk(middle))
        if left.is_empty():
            high = middle
        else:
            low = middle
            area = left
    return high, area.bbox().center()


def check_tie_distance(layout, cell, limit):
    # N+ area is Activ outside pSD and nSD.block, and the substrate is what
    # NWell and PWell.block leave, as the kit derives nact_fet and ptap. The
    # kit's ptap takes no contact, but a tie without one ties nothing, so only
    # p+ Activ with a Cont counts. Every point of the N+ area is measured, as
    # the rule text says, while the kit's deck passes an N+ area that merely
    # touches the sized ties.
    def get(layer):
        return shapes(layout, cell, layer)

    activ = get(ACTIV)
    substrate = db.Region(cell.bbox()) - get(NWELL) - get(PWELL_BLOCK)
    nplus = (activ - get(PSD) - get(NSD_BLOCK)) & substrate
    ties = convex(((activ & get(PSD)) & substrate).interacting(get(CONT)))

    if nplus.is_empty():
        return [], "no N+ area in the substrate"
    if ties.is_empty():
        lines = [f"LU.b Activ at ({point(layout, part.bbox().center())}): no substrate tie in the cell"
                 for part in nplus.each()]
        return lines, "no substrate tie in the cell"

    span = (nplus + ties).bbox()
    reach = math.ceil(math.hypot(span.width(), span.height())) + 1
    worst, _ = farthest(nplus, ties, 0, reach)
    summary = f"worst {worst * layout.dbu:.3f} um from N+ to a substrate tie (limit {limit:g} um)"
    bound = round(limit / layout.dbu)
    if worst <= bound:
        return [], summary

    lines = []
    uncovered = nplus - ties.minkowski_sum(disk(bound))
    for part in nplus.interacting(uncovered).each():
        distance, spot = farthest(db.Region(part), ties, bound, worst)
        lines.append(f"LU.b Activ at ({point(layout, spot)}): "
                     f"{distance * layout.dbu:.3f} um from a substrate tie, limit {limit:g} um")
    return lines, summary


def facing(layout, metal, wide, space, run):
    # Shielding is off because a wide line's own metal edge would hide it
    # from every line it faces, so two wide lines would never be measured.
    return metal.separation_check(wide, round(space / layout.dbu),
                                  min_projection=round(run / layout.dbu) + 1,
                                  shielded=False)


def check_spacing(layout, cell):
    lines = []
    worst = None
    inductor = shapes(layout, cell, IND)
    for rule, name, width, run, space in SPACING:
        metal = shapes(layout, cell, METALS[name])
        if metal.is_empty():
            continue

        # wide parts, by opening with half the width
        half = round(width / 2 / layout.dbu)
        source = metal - inductor if rule == "TM2.bR" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        nearby = facing(layout, metal, wide, 2 * space, run)
        if not nearby.is_empty():
            smallest = min(pair.distance() for pair in nearby.each()) * layout.dbu
            if worst is None or smallest - space < worst[0]:
                worst = (smallest - space, smallest, rule, space, name)

        # one marker for each spot, whichever line is the wide one
        found = list(facing(layout, metal, wide, space, run).each())
        markers = db.Region([pair.polygon(0) for pair in found]).merged()
        for marker in markers.each():
            box = marker.bbox()
            inside = [pair.distance() for pair in found if box.contains(pair.bbox().center())]
            lines.append(f"spacing {rule} {name} at ({point(layout, box.center())}): "
                         f"{min(inside) * layout.dbu:.3f} um beside a line wider than {width:g} um, "
                         f"limit {space:g} um")

    if worst is None:
        return lines, "no space under twice its limit beside a wide line"
    _, smallest, rule, space, name = worst
    return lines, f"worst {smallest:.3f} um on {name} ({rule}, limit {space:g} um)"


def point(layout, spot):
    return f"{spot.x * layout.dbu:.3f}, {spot.y * layout.dbu:.3f}"


def main(arguments):
    # exit 2 when the check cannot run, 1 on a violation
    if len(arguments) not in (1, 2):
        print("usage: rulecheck.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
        checked = [ACTIV] + list(METALS.values())
        if all(shapes(layout, cell, layer).is_empty() for layer in checked):
            raise CheckError(f"{cell.name} has no shapes on Activ or on any checked metal")
        results = [("LU.b", *check_tie_distance(layout, cell, TIE_DISTANCE)),
                   ("spacing", *check_spacing(layout, cell))]
    except CheckError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 2

    for _, lines, _ in results:
        for line in lines:
            print(line)
    for rule, lines, summary in results:
        count = len(lines)
        print(f"{rule}: {count} violation{'' if count == 1 else 's'}, {summary}")
    return 1 if any(lines for _, lines, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
