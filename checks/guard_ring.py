#!/usr/bin/env python3
"""Guard-ring check: one closed p+ tap ring must hold every poly resistor, heads and all.

Every piece of poly that carries a poly resistor marker (poly_res, rpm or urpm) is a
resistor whatever its other implants, and their count must be the one the tiler drew
(its .resistors view). Only the ring's
own band counts: the hole grown by the ring's narrowest width, so a tap strip of
another cell merged onto the ring adds no contacts.
"""

import argparse
import math
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard ring: FAIL, cannot import klayout.db: {error}")
    sys.exit(1)

# sky130 GDS layers (layer, datatype)
NWELL = (64, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)  # poly resistor body marker
URPM = (79, 20)  # extra-high-sheet poly resistor marker
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
RPM = (86, 20)  # high-sheet poly resistor marker
PSDM = (94, 20)

# Ring contacts in the array are to sit 5 to 20 um apart, so 25 um passes any such
# pitch and still fails a single missing contact at 20 um.
MAX_GAP_UM = 25.0

GDS_HEADER = b"\x00\x06\x00\x02"


class Fail(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"guard ring: FAIL, {message}")
        sys.exit(2)


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise Fail(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise Fail(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fail(f"cannot read {path}: {str(error).split(' in Layout.read')[0]}")

    if top_name:
        if not layout.has_cell(top_name):
            raise Fail(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise Fail(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise Fail(f"{path} has several top cells ({names}); name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise Fail(f"cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def pieces(shapes):
    """Connected pieces; pieces that touch only at a corner stay apart."""
    return list(shapes.merged(True, 0).each())


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def enclosing(shapes, bodies):
    """(piece, hole) pairs whose hole holds every resistor, and the most any one hole holds.

    Every resistor must sit whole in one hole, so rings around single units fail even
    where they touch and merge into one piece of tap.
    """
    found, best = [], 0
    for piece in pieces(shapes):
        for hole in holes(piece):
            inside = db.Region(hole)
            held = bodies.inside(inside).count()
            best = max(best, held)
            if held == bodies.count():
                found.append((piece, hole))
    return found, best


def contour(polygon):
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    return list(zip(points, points[1:] + points[:1]))


def nearest(edges, x, y):
    """Distance to the contour, position along it, and the edge index."""
    best = (math.inf, 0.0, 0)
    along = 0.0
    for index, ((x0, y0), (x1, y1)) in enumerate(edges):
        dx, dy = x1 - x0, y1 - y0
        length = math.hypot(dx, dy)
        t = min(max(((x - x0) * dx + (y - y0) * dy) / (length * length), 0.0), 1.0)
        distance = math.hypot(x - x0 - t * dx, y - y0 - t * dy)
        if distance < best[0]:
            best = (distance, along + t * length, index)
        along += length
    return best


def contacts_along(piece, hole, cuts):
    """Positions of the ring's contacts along the hole's edge, with the sides they sit on.

    A cut nearer another hole of the same piece belongs to that hole's ring.
    """
    edges = contour(hole)
    others = [contour(h) for h in holes(piece) if h != hole]
    box = hole.bbox()
    side_of = {}
    for index, ((x0, y0), (x1, y1)) in enumerate(edges):
        if x0 == x1 == box.left:
            side_of[index] = "left"
        elif x0 == x1 == box.right:
            side_of[index] = "right"
        elif y0 == y1 == box.bottom:
            side_of[index] = "bottom"
        elif y0 == y1 == box.top:
            side_of[index] = "top"

    positions, sides = [], set()
    for cut in cuts.each():
        centre = cut.bbox().center()
        distance, position, index = nearest(edges, centre.x, centre.y)
        if any(nearest(other, centre.x, centre.y)[0] < distance for other in others):
            continue
        positions.append(position)
        if index in side_of:
            sides.add(side_of[index])
    perimeter = sum(math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in edges)
    return sorted(positions), sides, perimeter


def largest_gap(positions, perimeter):
    gaps = [(b - a, a) for a, b in zip(positions, positions[1:])]
    gaps.append((perimeter - positions[-1] + positions[0], positions[-1]))
    return max(gaps)


def point_at(hole, position):
    for (x0, y0), (x1, y1) in contour(hole):
        length = math.hypot(x1 - x0, y1 - y0)
        if position <= length:
            t = position / length
            return x0 + t * (x1 - x0), y0 + t * (y1 - y0)
        position -= length
    return contour(hole)[0][0]


def band(piece, hole):
    """The ring's own band, the hole grown by the ring's narrowest width, and that width.

    A tap strip merged onto the ring from outside lies beyond the band, and so do its
    contacts. A ring narrowed anywhere narrows the band everywhere.
    """
    tap = db.Region(piece)
    inside = db.Region(hole)
    low, high = 0, max(piece.bbox().width(), piece.bbox().height())
    while low < high:
        middle = (low + high + 1) // 2
        if ((inside.sized(middle) - inside) - tap).is_empty():
            low = middle
        else:
            high = middle - 1
    if low == 0:
        raise Fail("the tap ring has no width")
    return inside.sized(low) - inside, low


def judge_ring(layout, top, piece, hole, bodies, max_gap):
    dbu = layout.dbu
    ring, width = band(piece, hole)
    li1 = region(layout, top, LI1)
    met1 = region(layout, top, MET1)

    # li1 and metal1 closed over the ring
    for name, metal in (("li1", li1), ("metal1", met1)):
        if not enclosing(metal & ring, bodies)[0]:
            raise Fail(f"{name} over the tap ring is not closed around every resistor")

    # tap, licon, li1, mcon and metal1 stacked
    mcon = region(layout, top, MCON).inside(li1 & met1)
    cuts = region(layout, top, LICON).inside(ring & li1).interacting(mcon)
    if cuts.is_empty():
        raise Fail("no licon under mcon on the tap ring")
    positions, sides, perimeter = contacts_along(piece, hole, cuts)
    for side in ("left", "right", "bottom", "top"):
        if side not in sides:
            raise Fail(f"no ring contact on the {side} side")
    gap, start = largest_gap(positions, perimeter)
    if gap * dbu > max_gap + 1e-9:
        x, y = point_at(hole, start)
        raise Fail(
            f"gap of {gap * dbu:.3f} um between ring contacts from ({x * dbu:.3f}, {y * dbu:.3f}) um "
            f"is over the limit of {max_gap:g} um"
        )
    return len(positions), gap * dbu, width * dbu, ring.bbox()


def drawn_count(path, top_name):
    """The tiler's resistor count for the cell, from its .resistors view."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Fail(f"cannot read the tiler's resistor count {path}: {error}")
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in ("cell", "resistors") or words[0] in fields:
            raise Fail(f"{path} line {number} is not understood: {line.strip()!r}")
        fields[words[0]] = words[1]
    for key in ("cell", "resistors"):
        if key not in fields:
            raise Fail(f"{path} gives no {key}")
    if fields["cell"] != top_name:
        raise Fail(f"{path} counts cell {fields['cell']}, not {top_name}")
    if not re.fullmatch(r"[0-9]+", fields["resistors"]):
        raise Fail(f"{path} gives a resistor count of {fields['resistors']!r}")
    return int(fields["resistors"])


def check(path, top_name, max_gap, count_path):
    layout, top = load(path, top_name)
    drawn = drawn_count(count_path, top.name)

    # every poly resistor whatever its implants, whole with its heads
    markers = region(layout, top, POLY_RES) + region(layout, top, RPM) + region(layout, top, URPM)
    bodies = region(layout, top, POLY).merged(True, 0).interacting(markers)
    if bodies.is_empty():
        raise Fail(f"no poly resistor in {top.name}")
    if bodies.count() != drawn:
        raise Fail(f"{bodies.count()} poly resistors in {top.name}, where the tiler drew {drawn}")

    tap = region(layout, top, TAP) & region(layout, top, PSDM)
    tap = tap - region(layout, top, NWELL)
    rings, best = enclosing(tap, bodies)
    if not rings:
        raise Fail(
            f"no closed p+ tap ring holds all {bodies.count()} poly resistors with their heads "
            f"(the best holds {best})"
        )

    reasons = []
    for piece, hole in sorted(rings, key=lambda ring: ring[1].area()):
        try:
            count, gap, width, box = judge_ring(layout, top, piece, hole, bodies, max_gap)
        except Fail as reason:
            reasons.append(str(reason))
            continue
        return (
            f"{bodies.count()} poly resistors with their heads in one ring of "
            f"{box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um, "
            f"band {width:.3f} um, {count} contacts of its own, largest gap {gap:.3f} um"
        )
    raise Fail(reasons[0])


def main():
    parser = Parser(description="One closed p+ tap ring around every poly resistor")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument(
        "--resistors", required=True, help="the tiler's resistor count of the cell (its .resistors view)"
    )
    parser.add_argument(
        "--max-gap",
        type=float,
        default=MAX_GAP_UM,
        help=f"largest contact gap along the ring, centre to centre, in um (default {MAX_GAP_UM:g})",
    )
    args = parser.parse_args()
    try:
        if not args.max_gap > 0:
            raise Fail("--max-gap must be positive")
        summary = check(args.gds, args.top, args.max_gap, args.resistors)
    except Fail as reason:
        print(f"guard ring: FAIL, {reason}")
        return 1
    except Exception as error:
        print(f"guard ring: FAIL, {type(error).__name__}: {error}")
        return 1
    print(f"guard ring: pass, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
