import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "guard_ring.py"
LAYOUT_DIR = ROOT / os.environ.get("LAYOUT_DIR", "build/layout")
DESIGN = ROOT / os.environ.get("DESIGN", "design/dac12.toml")

# cells drawn by the tiler that must pass, each with its ring outermost
CELLS = ["unit_res", "leg"]

spec = importlib.util.spec_from_file_location("guard_ring", CHECK)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

NPC = (95, 20)
SIDES = ("left", "right", "bottom", "top")

# the contact gap that make guard-ring holds the tiler's cells to
RING_GAP_UM = float(re.search(r"^RING_GAP_UM := ([0-9.]+)$", (ROOT / "Makefile").read_text(), re.M).group(1))


def run(path, *options):
    """The check on path, with the tiler's resistor count of the cell of that name unless given."""
    if "--resistors" not in options:
        options = (*options, "--resistors", str(LAYOUT_DIR / f"{Path(path).stem}.resistors"))
    result = subprocess.run(
        [sys.executable, str(CHECK), str(path), *options], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    return result.returncode, result.stdout.strip() + result.stderr.strip()


def gap_in(line):
    return float(re.search(r"gap of ([0-9.]+) um", line).group(1))


def bodies_in(line):
    return int(re.search(r"(\d+) poly resistors", line).group(1))


def contacts_in(line):
    return int(re.search(r"(\d+) contacts of its own", line).group(1))


def view(folder, cell, count):
    """A resistor count as the tiler writes it."""
    path = Path(folder) / f"{cell}_{count}.resistors"
    path.write_text(f"# poly resistors as the tiler drew them, written by delrung tile\ncell {cell}\nresistors {count}\n")
    return path


# layouts and layers

def load(case, cell):
    path = LAYOUT_DIR / f"{cell}.gds"
    if not path.is_file():
        case.fail(f"{path} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def flat(case, cell):
    layout, top = load(case, cell)
    top.flatten(-1, True)
    return layout, top


def shapes(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def replace(layout, top, layer, region):
    target = top.shapes(layout.layer(*layer))
    target.clear()
    target.insert(region)


def add(layout, top, layer, box):
    top.shapes(layout.layer(*layer)).insert(box)


def save(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# the outermost tap ring: its outer box and its largest hole's box; the outer
# box is the hole grown by the ring's narrowest side, so a tap strip merged
# onto the ring from outside is not part of it

def outer_ring(layout, top):
    pieces = [p for p in shapes(layout, top, check.TAP).merged(True, 0).each() if p.holes()]
    piece = max(pieces, key=lambda p: p.bbox().area())
    holes = [db.Polygon(list(piece.each_point_hole(n))) for n in range(piece.holes())]
    hole = max(holes, key=lambda h: h.area()).bbox()
    box = piece.bbox()
    band = min(hole.left - box.left, box.right - hole.right, hole.bottom - box.bottom, box.top - hole.top)
    return hole.enlarged(band, band), hole


def strip(outer, hole, side):
    return {
        "left": db.Box(outer.left, outer.bottom, hole.left, outer.top),
        "right": db.Box(hole.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
    }[side]


def ring_cuts(layout, top, box):
    """Ring contacts (licon under mcon) inside box."""
    licon = shapes(layout, top, check.LICON)
    return licon.inside(db.Region(box)).interacting(shapes(layout, top, check.MCON))


def left_centres(layout, top):
    outer, hole = outer_ring(layout, top)
    box = strip(outer, hole, "left")
    box = db.Box(box.left, hole.bottom, box.right, hole.top)
    return sorted(c.bbox().center().y for c in ring_cuts(layout, top, box).each())


def drop_cuts(layout, top, low, high):
    """Removes the licon cuts on the left side whose centres lie strictly between low and high."""
    outer, hole = outer_ring(layout, top)
    box = strip(outer, hole, "left")
    licon = shapes(layout, top, check.LICON)
    kept = [c for c in licon.each() if not (box.contains(c.bbox().center()) and low < c.bbox().center().y < high)]
    replace(layout, top, check.LICON, db.Region(kept))


def window(centres, start, span):
    """Neighbouring contacts centres[start] and centres[start + k] for the least k spanning more than span."""
    for end in range(start + 1, len(centres)):
        if centres[end] - centres[start] > span:
            return centres[start], centres[end]
    raise AssertionError(f"no stretch of {span} nm on the left side")


def resistors(layout, top):
    """Poly pieces that carry a resistor marker, left to right."""
    markers = shapes(layout, top, check.POLY_RES) + shapes(layout, top, check.RPM)
    pieces = shapes(layout, top, check.POLY).merged(True, 0).interacting(markers)
    return sorted(pieces.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def move_stripe(layout, top, piece, dx, layers):
    """Moves the poly piece and, on each of layers, what lies on it, by dx."""
    area = db.Region(piece)
    for layer in layers:
        region = shapes(layout, top, layer)
        moved = region & area
        replace(layout, top, layer, (region - area) + moved.moved(dx, 0))


def drop_stripe(layout, top, piece):
    area = db.Region(piece)
    for layer in (check.POLY, check.POLY_RES):
        replace(layout, top, layer, shapes(layout, top, layer) - area)


def move_side(layout, top, side_box, dy):
    """Moves the ring's tap, li1, metal1 and contacts inside side_box, and its p+
    implant out to 0.25 um past the box, by dy."""
    box = db.Region(side_box)
    implant = db.Region(side_box.enlarged(250, 250))
    region = shapes(layout, top, check.PSDM)
    replace(layout, top, check.PSDM, (region - implant) + (region & implant).moved(0, dy))
    for layer in (check.TAP, check.LI1, check.MET1):
        region = shapes(layout, top, layer)
        replace(layout, top, layer, (region - box) + (region & box).moved(0, dy))
    for layer in (check.LICON, check.MCON):
        region = shapes(layout, top, layer)
        inside = region.inside(box)
        replace(layout, top, layer, (region - inside) + inside.moved(0, dy))


def draw_ring(layout, top, inner, pitch=10000):
    """A p+ tap ring around inner as the tiler draws one: tap, psdm, li1, metal1 and a contact every pitch."""
    def band(layer, grow, width):
        box = inner.enlarged(grow, grow)
        outside = box.enlarged(width, width)
        for side in (
            db.Box(outside.left, outside.bottom, outside.right, box.bottom),
            db.Box(outside.left, box.top, outside.right, outside.top),
            db.Box(outside.left, box.bottom, box.left, box.top),
            db.Box(box.right, box.bottom, outside.right, box.top),
        ):
            add(layout, top, layer, side)

    band(check.TAP, 0, 500)
    band(check.PSDM, -125, 750)
    band(check.LI1, 85, 330)
    band(check.MET1, 105, 290)
    middle = inner.enlarged(250, 250)
    points = []
    for x in range(middle.left, middle.right + 1, pitch):
        points += [(x, middle.bottom), (x, middle.top)]
    for y in range(middle.bottom, middle.top + 1, pitch):
        points += [(middle.left, y), (middle.right, y)]
    for x, y in points:
        for layer in (check.LICON, check.MCON):
            add(layout, top, layer, db.Box(x - 85, y - 85, x + 85, y + 85))


def pair(case, cell, offset):
    """Two copies of a ringed cell side by side in a new top cell."""
    layout, unit = load(case, cell)
    top = layout.create_cell("pair")
    for x in (0, offset):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x - unit.bbox().left, 0)))
    return layout, top


class GuardRing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def passes(self, path, *options):
        status, line = run(path, *options)
        self.assertEqual(status, 0, line)
        self.assertTrue(line.startswith("guard ring: pass, "), line)
        return line

    def fails(self, path, reason, *options):
        status, line = run(path, *options)
        self.assertNotEqual(status, 0, line)
        self.assertTrue(line.startswith("guard ring: FAIL, "), line)
        self.assertIn(reason, line)
        return line

    def test_true_cells_pass(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.passes(LAYOUT_DIR / f"{cell}.gds")

    def test_band_and_own_contacts_by_hand(self):
        """The tiler's ring is 0.5 um of tap with contacts from 0.3 um past each inner
        corner, evenly at most 10 um apart; the leg's merged switch tap adds none."""
        for cell in CELLS:
            with self.subTest(cell=cell):
                line = self.passes(LAYOUT_DIR / f"{cell}.gds")
                layout, top = load(self, cell)
                _, hole = outer_ring(layout, top)
                per_side = lambda span: -(-(span - 600) // 10000) + 1
                expected = 2 * per_side(hole.width()) + 2 * per_side(hole.height())
                self.assertIn("band 0.500 um", line)
                self.assertEqual(contacts_in(line), expected)

    def test_narrowed_side_narrows_the_band(self):
        """A left side thinned from outside to 0.3 um narrows the band on every side,
        and the contacts, 0.165 to 0.335 um from the hole, all fall outside it."""
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                outer, hole = outer_ring(layout, top)
                thinned = db.Box(outer.left, hole.bottom, hole.left - 300, hole.top)
                replace(layout, top, check.TAP, shapes(layout, top, check.TAP) - db.Region(thinned))
                self.fails(save(layout, self.folder.name, cell), "no licon under mcon on the tap ring")

    def test_band_is_the_narrowest_side_in_either_order(self):
        for cell in CELLS:
            for widths in ((450, 480), (480, 450)):
                with self.subTest(cell=cell, left_right=widths):
                    layout, top = flat(self, cell)
                    outer, hole = outer_ring(layout, top)
                    left, right = widths
                    thinned = db.Region(db.Box(outer.left, hole.bottom, hole.left - left, hole.top))
                    thinned += db.Region(db.Box(hole.right + right, hole.bottom, outer.right, hole.top))
                    replace(layout, top, check.TAP, shapes(layout, top, check.TAP) - thinned)
                    line = self.passes(save(layout, self.folder.name, cell))
                    self.assertIn(f"band {min(widths) / 1000:.3f} um", line)

    def test_band_just_wide_enough_for_the_contacts(self):
        """The tiler's contacts reach 0.335 um from the hole: a side of 0.335 um
        keeps them in the band, one of 0.330 um does not."""
        for cell in CELLS:
            for width, holds in ((335, True), (330, False)):
                with self.subTest(cell=cell, width=width):
                    layout, top = flat(self, cell)
                    outer, hole = outer_ring(layout, top)
                    thinned = db.Box(outer.left, hole.bottom, hole.left - width, hole.top)
                    replace(layout, top, check.TAP, shapes(layout, top, check.TAP) - db.Region(thinned))
                    path = save(layout, self.folder.name, cell)
                    if holds:
                        self.assertIn("band 0.335 um", self.passes(path))
                    else:
                        self.fails(path, "no licon under mcon on the tap ring")

    def test_unit_bodies_are_its_stripes(self):
        segments = tomllib.loads(DESIGN.read_text())["unit"]["segments"]
        line = self.passes(LAYOUT_DIR / "unit_res.gds")
        self.assertEqual(bodies_in(line), segments)

    def test_side_removed_from_tap_fails(self):
        for cell in CELLS:
            for side in SIDES:
                with self.subTest(cell=cell, side=side):
                    layout, top = flat(self, cell)
                    outer, hole = outer_ring(layout, top)
                    tap = shapes(layout, top, check.TAP) - db.Region(strip(outer, hole, side))
                    replace(layout, top, check.TAP, tap)
                    self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring")

    def test_side_removed_from_metal_fails(self):
        for cell in CELLS:
            for layer, name in ((check.MET1, "metal1"), (check.LI1, "li1")):
                with self.subTest(cell=cell, layer=name):
                    layout, top = flat(self, cell)
                    outer, hole = outer_ring(layout, top)
                    metal = shapes(layout, top, layer) - db.Region(strip(outer, hole, "left"))
                    replace(layout, top, layer, metal)
                    self.fails(save(layout, self.folder.name, cell), f"{name} over the tap ring is not closed")

    def test_gap_cut_in_ring_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                outer, hole = outer_ring(layout, top)
                middle = outer.center().y
                cut = db.Box(outer.left, middle - 500, hole.left, middle + 500)
                replace(layout, top, check.TAP, shapes(layout, top, check.TAP) - db.Region(cut))
                self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring")

    def test_body_outside_ring_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                inside = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
                layout, top = flat(self, cell)
                outer, _ = outer_ring(layout, top)
                x, y = outer.right + 5000, outer.center().y
                body = db.Box(x, y, x + 1410, y + 20000)
                for layer in (check.POLY, check.POLY_RES, check.RPM):
                    add(layout, top, layer, body)
                add(layout, top, check.PSDM, body.enlarged(110, 110))
                add(layout, top, NPC, body.enlarged(95, 95))
                count = view(self.folder.name, cell, inside + 1)
                line = self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring", "--resistors", str(count))
                self.assertIn(f"holds all {inside + 1} poly resistors with their heads (the best holds {inside})", line)

    def test_rings_around_each_cell_but_none_around_both_fail(self):
        for cell in CELLS:
            inside = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
            layout, top = load(self, cell)
            outer, hole = outer_ring(layout, top)
            band = hole.left - outer.left
            for label, offset in (("apart", outer.width() + 2000), ("sharing a side", outer.width() - band)):
                with self.subTest(cell=cell, placed=label):
                    layout, top = pair(self, cell, offset)
                    count = view(self.folder.name, "pair", 2 * inside)
                    line = self.fails(save(layout, self.folder.name, "pair"), "no closed p+ tap ring", "--resistors", str(count))
                    self.assertIn(f"holds all {2 * inside} poly resistors with their heads (the best holds {inside})", line)

    def test_outer_ring_around_ringed_cells_passes(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                inside = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
                layout, top = load(self, cell)
                offset = outer_ring(layout, top)[0].width() + 2000
                layout, top = pair(self, cell, offset)
                draw_ring(layout, top, top.bbox().enlarged(2000, 2000))
                count = view(self.folder.name, "pair", 2 * inside)
                line = self.passes(save(layout, self.folder.name, "pair"), "--resistors", str(count))
                self.assertEqual(bodies_in(line), 2 * inside)

    def test_contacts_removed_from_a_side_fail(self):
        for cell in CELLS:
            for side in SIDES:
                with self.subTest(cell=cell, side=side):
                    layout, top = flat(self, cell)
                    outer, hole = outer_ring(layout, top)
                    dropped = ring_cuts(layout, top, strip(outer, hole, side))
                    replace(layout, top, check.LICON, shapes(layout, top, check.LICON) - dropped)
                    status, line = run(save(layout, self.folder.name, cell))
                    self.assertNotEqual(status, 0, line)
                    # a side longer than the gap limit may fail on the gap first
                    reasons = [f"no ring contact on the {side} side"]
                    span = hole.height() if side in ("left", "right") else hole.width()
                    if span * layout.dbu > check.MAX_GAP_UM:
                        reasons.append("between ring contacts")
                    self.assertTrue(any(r in line for r in reasons), line)

    def test_gap_along_a_side_past_the_default_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                centres = left_centres(layout, top)
                limit = round(check.MAX_GAP_UM / layout.dbu)
                start = len(centres) // 3
                low, high = window(centres, start, limit)
                self.assertGreater(high - low, limit)
                drop_cuts(layout, top, low, high)
                line = self.fails(save(layout, self.folder.name, cell), "between ring contacts")
                self.assertAlmostEqual(gap_in(line), (high - low) * layout.dbu, places=3)

                # one contact fewer dropped is within the default
                layout, top = flat(self, cell)
                below = centres[centres.index(high) - 1]
                self.assertLessEqual(below - low, limit)
                drop_cuts(layout, top, low, below)
                self.passes(save(layout, self.folder.name, cell))

    def test_gap_just_under_and_over_the_limit(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                centres = left_centres(layout, top)
                low, high = window(centres, len(centres) // 2, round(12.0 / layout.dbu))
                drop_cuts(layout, top, low, high)
                path = save(layout, self.folder.name, cell)
                gap = (high - low) * layout.dbu
                self.passes(path, "--max-gap", f"{gap + 0.01:.3f}")
                self.passes(path, "--max-gap", f"{gap:.3f}")
                line = self.fails(path, "between ring contacts", "--max-gap", f"{gap - 0.01:.3f}")
                self.assertAlmostEqual(gap_in(line), gap, places=3)

    def test_largest_gap_is_reported_in_either_order(self):
        for cell in CELLS:
            for order in ("wide below", "wide above"):
                with self.subTest(cell=cell, order=order):
                    layout, top = flat(self, cell)
                    centres = left_centres(layout, top)
                    spans = [round(30.0 / layout.dbu), round(40.0 / layout.dbu)]
                    if order == "wide below":
                        spans.reverse()
                    first = window(centres, len(centres) // 4, spans[0])
                    second = window(centres, len(centres) // 2, spans[1])
                    for low, high in (first, second):
                        drop_cuts(layout, top, low, high)
                    wide = max(high - low for low, high in (first, second)) * layout.dbu
                    line = self.fails(save(layout, self.folder.name, cell), "between ring contacts")
                    self.assertAlmostEqual(gap_in(line), wide, places=3)

    # the survivors of the review's random draw, as fixed cases

    def test_stripe_moved_out_without_its_implant_fails(self):
        """A stripe's poly and resistor marker moved out past the ring, its implants left behind."""
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                outer, _ = outer_ring(layout, top)
                stripes = resistors(layout, top)
                last = stripes[-1]
                move_stripe(layout, top, last, outer.right + 5000 - last.bbox().left, (check.POLY, check.POLY_RES))
                moved = resistors(layout, top)[-1].bbox()
                self.assertGreater(moved.left, outer.right)
                self.assertTrue((shapes(layout, top, check.RPM) & db.Region(moved)).is_empty())
                count = len(stripes)
                line = self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring")
                self.assertIn(f"holds all {count} poly resistors with their heads (the best holds {count - 1})", line)

    def test_ring_side_over_the_heads_fails(self):
        """The ring's bottom side moved inward until its tap lies over the lower heads."""
        for cell in CELLS:
            with self.subTest(cell=cell):
                layout, top = flat(self, cell)
                outer, hole = outer_ring(layout, top)
                stripes = resistors(layout, top)
                heads = min(p.bbox().bottom for p in stripes)
                bodies = (shapes(layout, top, check.POLY) & shapes(layout, top, check.POLY_RES)).bbox()
                band = hole.bottom - outer.bottom
                dy = heads + band // 2 - outer.bottom
                move_side(layout, top, strip(outer, hole, "bottom"), dy)
                # the tap now lies over the heads but below the bodies
                tap = shapes(layout, top, check.TAP)
                self.assertFalse((tap & db.Region(stripes[0])).is_empty())
                self.assertLess(outer.bottom + dy + band, bodies.bottom)
                line = self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring")
                self.assertIn(f"holds all {len(stripes)} poly resistors with their heads (the best holds 0)", line)

    def test_ring_contacts_missing_above_the_merged_switch_tap_fail(self):
        """The leg switch's tap strip meets the ring's lower side from outside, with contacts of its own."""
        layout, top = flat(self, "leg")
        outer, hole = outer_ring(layout, top)
        below = db.Box(outer.left, outer.bottom - 1000, outer.right, outer.bottom)
        merged = shapes(layout, top, check.TAP) & db.Region(below)
        self.assertFalse(merged.is_empty(), "no tap strip meets the leg's ring from below")
        strip_box = merged.bbox()
        self.assertFalse(ring_cuts(layout, top, below).is_empty(), "the merged strip has no contacts")
        line = self.passes(LAYOUT_DIR / "leg.gds", "--max-gap", f"{RING_GAP_UM:g}")

        over = db.Box(strip_box.left, outer.bottom, strip_box.right, hole.bottom)
        dropped = ring_cuts(layout, top, over)
        self.assertGreaterEqual(dropped.count(), 2)
        replace(layout, top, check.LICON, shapes(layout, top, check.LICON) - dropped)
        path = save(layout, self.folder.name, "leg")
        self.fails(path, "between ring contacts", "--max-gap", f"{RING_GAP_UM:g}")
        # the strip's contacts are not the ring's
        own = contacts_in(line) - dropped.count()
        self.assertEqual(contacts_in(self.passes(path, "--max-gap", "25")), own)

    # the tiler's count

    def test_one_resistor_more_or_fewer_than_drawn_fails(self):
        for cell in CELLS:
            drawn = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
            with self.subTest(cell=cell, drawn="one more"):
                layout, top = flat(self, cell)
                _, hole = outer_ring(layout, top)
                x, y = hole.left + 200, hole.center().y
                extra = db.Box(x, y, x + 400, y + 10000)
                for layer in (check.POLY, check.POLY_RES):
                    add(layout, top, layer, extra)
                self.fails(save(layout, self.folder.name, cell), f"{drawn + 1} poly resistors in {cell}, where the tiler drew {drawn}")
            with self.subTest(cell=cell, drawn="one fewer"):
                layout, top = flat(self, cell)
                drop_stripe(layout, top, resistors(layout, top)[-1])
                self.fails(save(layout, self.folder.name, cell), f"{drawn - 1} poly resistors in {cell}, where the tiler drew {drawn}")

    def test_implants_do_not_decide_a_resistor(self):
        """A stripe with its resistor marker but without its implants still counts."""
        cell = "unit_res"
        layout, top = flat(self, cell)
        stripe = db.Region(resistors(layout, top)[0])
        for layer in (check.PSDM, check.RPM):
            replace(layout, top, layer, shapes(layout, top, layer) - stripe.sized(300))
        line = self.passes(save(layout, self.folder.name, cell))
        self.assertEqual(bodies_in(line), len(resistors(layout, top)))

    def test_bad_resistor_counts_fail(self):
        folder = Path(self.folder.name)
        gds = LAYOUT_DIR / "leg.gds"
        header = "# poly resistors as the tiler drew them, written by delrung tile\n"
        cases = [
            ("missing", None, "cannot read the tiler's resistor count"),
            ("empty", "", "gives no cell"),
            ("no_count", header + "cell leg\n", "gives no resistors"),
            ("no_cell", header + "resistors 6\n", "gives no cell"),
            ("wrong_cell", header + "cell unit_res\nresistors 6\n", "counts cell unit_res, not leg"),
            ("word", header + "cell leg\nresistors six\n", "resistor count of 'six'"),
            ("negative", header + "cell leg\nresistors -6\n", "resistor count of '-6'"),
            ("twice", header + "cell leg\nresistors 6\nresistors 6\n", "line 4 is not understood"),
            ("extra", header + "cell leg\nresistors 6 7\n", "line 3 is not understood"),
            ("unknown", header + "cell leg\nbodies 6\nresistors 6\n", "line 3 is not understood"),
            ("binary", b"\xff\xfe\x00resistors", "cannot read the tiler's resistor count"),
        ]
        for name, text, reason in cases:
            with self.subTest(case=name):
                path = folder / f"{name}.resistors"
                if isinstance(text, bytes):
                    path.write_bytes(text)
                elif text is not None:
                    path.write_text(text)
                self.fails(gds, reason, "--resistors", str(path))
        # no count given
        result = subprocess.run(
            [sys.executable, str(CHECK), str(gds)], cwd=ROOT, capture_output=True, text=True, timeout=120
        )
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("guard ring: FAIL, the following arguments are required: --resistors", result.stdout)

    def test_cell_without_bodies_fails(self):
        path = LAYOUT_DIR / "leg_switch.gds"
        self.assertTrue(path.is_file(), f"{path} is missing; run make layout")
        self.fails(path, "no poly resistor")

    def test_several_top_cells_need_a_name(self):
        layout, top = load(self, CELLS[0])
        spare = layout.create_cell("spare")
        add(layout, spare, check.MET1, db.Box(0, 0, 1000, 1000))
        path = save(layout, self.folder.name, "two_tops")
        self.fails(path, "several top cells")
        self.passes(path, "--top", CELLS[0], "--resistors", str(LAYOUT_DIR / f"{CELLS[0]}.resistors"))

    def test_bad_inputs_fail(self):
        folder = Path(self.folder.name)
        empty = folder / "empty.gds"
        empty.write_bytes(b"")
        garbage = folder / "garbage.gds"
        garbage.write_bytes(bytes((n * 151 + 7) % 256 for n in range(4096)))
        real = (LAYOUT_DIR / f"{CELLS[0]}.gds").read_bytes()
        truncated = folder / "truncated.gds"
        truncated.write_bytes(real[: len(real) // 2])
        blank = db.Layout()
        blank.create_cell("blank")
        blank_path = save(blank, folder, "blank")
        no_cell = save(db.Layout(), folder, "no_cell")

        cases = [
            (folder / "missing.gds", [], "cannot read"),
            (empty, [], "is not a GDS stream"),
            (garbage, [], "is not a GDS stream"),
            (truncated, [], "cannot read"),
            (blank_path, [], "cell blank is empty"),
            (no_cell, [], "holds no cell"),
            (LAYOUT_DIR / f"{CELLS[0]}.gds", ["--top", "nocell"], "no cell nocell"),
            (LAYOUT_DIR / f"{CELLS[0]}.gds", ["--max-gap", "0"], "--max-gap must be positive"),
        ]
        for path, options, reason in cases:
            with self.subTest(path=path.name, options=options):
                self.fails(path, reason, *options)


if __name__ == "__main__":
    unittest.main()
