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


def run(path, *options):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(path), *options], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    return result.returncode, result.stdout.strip() + result.stderr.strip()


def gap_in(line):
    return float(re.search(r"gap of ([0-9.]+) um", line).group(1))


def bodies_in(line):
    return int(re.search(r"(\d+) resistor bodies", line).group(1))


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


# the outermost tap ring: its outer box and its largest hole's box

def outer_ring(layout, top):
    pieces = [p for p in shapes(layout, top, check.TAP).merged(True, 0).each() if p.holes()]
    piece = max(pieces, key=lambda p: p.bbox().area())
    holes = [db.Polygon(list(piece.each_point_hole(n))) for n in range(piece.holes())]
    return piece.bbox(), max(holes, key=lambda h: h.area()).bbox()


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
                line = self.fails(save(layout, self.folder.name, cell), "no closed p+ tap ring")
                self.assertIn(f"holds all {inside + 1} resistor bodies (the best holds {inside})", line)

    def test_rings_around_each_cell_but_none_around_both_fail(self):
        for cell in CELLS:
            inside = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
            layout, top = load(self, cell)
            outer, hole = outer_ring(layout, top)
            band = hole.left - outer.left
            for label, offset in (("apart", outer.width() + 2000), ("sharing a side", outer.width() - band)):
                with self.subTest(cell=cell, placed=label):
                    layout, top = pair(self, cell, offset)
                    line = self.fails(save(layout, self.folder.name, "pair"), "no closed p+ tap ring")
                    self.assertIn(f"holds all {2 * inside} resistor bodies (the best holds {inside})", line)

    def test_outer_ring_around_ringed_cells_passes(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                inside = bodies_in(self.passes(LAYOUT_DIR / f"{cell}.gds"))
                layout, top = load(self, cell)
                offset = outer_ring(layout, top)[0].width() + 2000
                layout, top = pair(self, cell, offset)
                draw_ring(layout, top, top.bbox().enlarged(2000, 2000))
                line = self.passes(save(layout, self.folder.name, "pair"))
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

    def test_cell_without_bodies_fails(self):
        path = LAYOUT_DIR / "leg_switch.gds"
        self.assertTrue(path.is_file(), f"{path} is missing; run make layout")
        self.fails(path, "no resistor body")

    def test_several_top_cells_need_a_name(self):
        layout, top = load(self, CELLS[0])
        spare = layout.create_cell("spare")
        add(layout, spare, check.MET1, db.Box(0, 0, 1000, 1000))
        path = save(layout, self.folder.name, "two_tops")
        self.fails(path, "several top cells")
        self.passes(path, "--top", CELLS[0])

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
