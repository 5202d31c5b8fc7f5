"""Tests of the stand-in with shared wires (studies/shortform/wires.py)."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "studies" / "shortform"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
import wires  # noqa: E402

CASES = Path("tests/cases/wires")
COMMANDS = {
    "rails2_end": (2, 0, "end"),
    "rails2_middle": (2, 0, "middle"),
    "bus2_end": (0, 2, "end"),
    "rails2_bus2_middle": (2, 2, "middle"),
    "rails1_bus1_end": (1, 1, "end"),
    "rails2_bus2_end": (2, 2, "end"),
    "rails0.5_bus2_end": (0.5, 2, "end"),
}

# a dac12 of 1+1 bits in the netlister's form
CELLS = """* cells
.subckt dac12 D[1] D[0] VREFH VREFL VOUT VDD VSS
XUT1A VOUT t1_m VSS unit_res
XUT1B t1_m t1_s VSS unit_res
XUB0A n0 b0_m VSS unit_res
XUB0B b0_m b0_s VSS unit_res
XUEA n0 e_m VSS unit_res
XUEB e_m e_s VSS unit_res
XUJ n0 VOUT VSS unit_res
XST1 th1 VREFH VREFL t1_s VDD VSS leg_switch
XSB0 D[0] VREFH VREFL b0_s VDD VSS leg_switch
XSE VSS VREFH VREFL e_s VDD VSS leg_switch
.ends dac12
"""

TINY = """# tiny
net tap at to_next_ohm pin
VREFH 1 t1 0.5 pin
VREFH 2 b0 0.25 -
VREFH 3 e - -
VOUT 1 t1 2 -
VOUT 2 j - pin
"""


def written(text):
    folder = Path(tempfile.mkdtemp())
    path = folder / "wires.txt"
    path.write_text(text)
    return path


class Cases(unittest.TestCase):
    def test_committed_cases_are_the_generators_output(self):
        for name, (rails, bus, pins) in COMMANDS.items():
            self.assertEqual((CASES / f"{name}.txt").read_text(), wires.uniform(rails, bus, pins), name)

    def test_every_case_reads(self):
        for name in COMMANDS:
            read = wires.read_wires(CASES / f"{name}.txt")
            for net, taps in read.items():
                self.assertEqual(len(taps), 32 if net == "VOUT" else 39, f"{name} {net}")


class Reading(unittest.TestCase):
    def test_missing_file_fails_naming_it(self):
        path = Path(tempfile.mkdtemp()) / "none.txt"
        with self.assertRaisesRegex(wires.WireError, "none.txt"):
            wires.read_wires(path)

    def test_garbled_files_fail_naming_them(self):
        cases = [
            (TINY.replace("to_next_ohm", "ohm"), "header"),
            (TINY.replace("0.25", "x"), "not a resistance"),
            (TINY.replace("0.25", "-1"), "segment of -1"),
            (TINY.replace("VREFH 2", "VREFH 3"), "tap 3 of VREFH"),
            (TINY.replace("VREFH 1 t1 0.5 pin", "VREFH 1 t1 0.5 -"), "no pin"),
            (TINY.replace("VREFH 3 e - -", "VREFH 3 e 1 -"), "'-' there"),
            (TINY.replace("VREFH 2 b0", "VREFH 2 t1"), "two taps"),
            (TINY.replace("VOUT 1", "VBUS 1"), "names the net VBUS"),
            (TINY.replace("VREFH 2 b0 0.25 -", "VREFH 2 b0 0.25"), "4 fields"),
        ]
        for text, want in cases:
            path = written(text)
            with self.assertRaisesRegex(wires.WireError, want):
                wires.read_wires(path)
            try:
                wires.read_wires(path)
            except wires.WireError as error:
                self.assertIn(str(path), str(error))


class Netlist(unittest.TestCase):
    def test_every_tap_meets_its_leg(self):
        text = wires.wire_subckt(CELLS, wires.read_wires(written(TINY)), "tiny")
        lines = text.splitlines()
        self.assertIn("XST1 th1 VREFH VREFL t1_s VDD VSS leg_switch", lines)  # pin at t1's tap
        self.assertIn("XSB0 D[0] wvrefh_1 VREFL b0_s VDD VSS leg_switch", lines)
        self.assertIn("XSE VSS wvrefh_2 VREFL e_s VDD VSS leg_switch", lines)
        self.assertIn("XUT1A wvout_0 t1_m VSS unit_res", lines)
        self.assertIn("XUJ n0 VOUT VSS unit_res", lines)  # pin at j's tap
        self.assertIn("RWVREFH_1 VREFH wvrefh_1 0.5", lines)
        self.assertIn("RWVREFH_2 wvrefh_1 wvrefh_2 0.25", lines)
        self.assertIn("RWVOUT_1 wvout_0 VOUT 2.0", lines)
        self.assertLess(lines.index("RWVOUT_1 wvout_0 VOUT 2.0"), lines.index(".ends dac12"))

    def test_zero_segment_joins_two_taps(self):
        text = wires.wire_subckt(CELLS, wires.read_wires(written(TINY.replace("0.25", "0"))), "tiny")
        self.assertIn("XSE VSS wvrefh_1 VREFL e_s VDD VSS leg_switch", text.splitlines())
        self.assertNotIn("RWVREFH_2", text)

    def test_tap_of_a_leg_that_dac12_lacks_fails(self):
        extra = TINY.replace("VREFH 3 e - -", "VREFH 3 e 1 -\nVREFH 4 t2 - -")
        with self.assertRaisesRegex(wires.WireError, "t2, which dac12 does not hold"):
            wires.wire_subckt(CELLS, wires.read_wires(written(extra)), "extra")

    def test_leg_without_a_tap_fails(self):
        short = TINY.replace("VREFH 2 b0 0.25 -\nVREFH 3 e - -", "VREFH 2 b0 - -")
        with self.assertRaisesRegex(wires.WireError, "VREFH has no tap for the switch of e"):
            wires.wire_subckt(CELLS, wires.read_wires(written(short)), "short")

    def test_cells_without_dac12_fail(self):
        with self.assertRaisesRegex(wires.WireError, "no .subckt dac12"):
            wires.wire_subckt("* nothing\n", wires.read_wires(written(TINY)), "tiny")


class Judgments(unittest.TestCase):
    def test_leakage_just_past_each_bound_fails(self):
        self.assertTrue(run.leak_holds("tt", 9.9, 0.0))
        self.assertFalse(run.leak_holds("tt", 10.1, 0.0))
        self.assertFalse(run.leak_holds("tt", -10.1, 0.0))
        self.assertTrue(run.leak_holds("ff_hot", 1.049 * 876, 876))
        self.assertFalse(run.leak_holds("ff_hot", 1.051 * 876, 876))
        self.assertFalse(run.leak_holds("ff_hot", 0.949 * 876, 876))

    def test_scale_just_past_its_tolerance_fails(self):
        self.assertTrue(run.scale_holds(4.039, 4.0))
        self.assertFalse(run.scale_holds(4.041, 4.0))
        self.assertFalse(run.scale_holds(3.959, 4.0))
        self.assertFalse(run.scale_holds(None, 4.0))

    def test_figures_skip_what_is_not_a_figure(self):
        text = "check_lsb = 0.000019\nleak_na = x\ndelrung: check code 0x000 is -0.0213 LSB\nscale_vout = 0.9999\n"
        self.assertEqual(run.figures(text), {"check_lsb": 0.000019, "scale_vout": 0.9999})


if __name__ == "__main__":
    unittest.main()
