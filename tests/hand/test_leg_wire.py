import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import leg_wire  # noqa: E402

REPORT = """# series wires of leg, written by delrung tile; limit 19.79 ohm
wire                            ohm
top                           6.257
units                         0.887
switch                        {ohm}
"""

# a resistor end on OUT, a chain of two wire pieces, then a branch into the switch
NETLIST = """* leg, extracted by Magic
.subckt leg D VREFH VREFL TOP VDD VSS
X13 net_7 out__a_1t20 VSS sky130_fd_pr__res_high_po_1p41 l=285.16
X12 out__a_1t10 dp VREFH VSS sky130_fd_pr__nfet_01v8 ad=0.49 pd=3.78
+ as=0.49 ps=3.78 w=3.5 l=0.18
X14 out__a_1t11 dn VREFL VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.18
Rw1 out__a_1n30 out__a_1t20 {first}
Rw2 out__a_1n30 out__a_1n31 {second}
Rw3 out__a_1n31 out__a_1t10 55.17
Rw4 out__a_1n31 out__a_1t11 101.3
Rw5 net_7 net_7__a_2t0 21.17
.ends leg
"""


class LegWire(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def run_check(self, tiler, first="4.0", second="2.8", netlist=None):
        report = self.write("leg.wires", REPORT.format(ohm=tiler))
        spice = self.write("leg.spice", netlist if netlist is not None else NETLIST.format(first=first, second=second))
        return leg_wire.main(["leg_wire.py", report, spice])

    def test_chain_is_summed_up_to_the_branch(self):
        path = self.write("leg.spice", NETLIST.format(first="4.0", second="2.8"))
        total, start, end = leg_wire.extracted_figure(path)
        self.assertAlmostEqual(total, 6.8)
        self.assertEqual((start, end), ("out__a_1t20", "out__a_1n31"))

    def test_kilohm_leaks_do_not_end_the_chain(self):
        leaky = NETLIST.format(first="4.0", second="2.8").replace(
            ".ends", "Rw6 out__a_1t20 out__a_1t10 8711.4\nRw7 out__a_1n30 out__a_1t11 46669.9\n.ends")
        path = self.write("leg.spice", leaky)
        total, start, end = leg_wire.extracted_figure(path)
        self.assertAlmostEqual(total, 6.8)
        self.assertEqual(end, "out__a_1n31")

    def test_a_parallel_path_with_a_fifth_of_the_current_ends_the_chain(self):
        branched = NETLIST.format(first="4.0", second="2.8").replace(
            ".ends", "Rw6 out__a_1t20 out__a_1n31 27.0\n.ends")
        path = self.write("leg.spice", branched)
        with self.assertRaises(leg_wire.CheckError):
            leg_wire.extracted_figure(path)

    def test_a_tenth_of_the_current_is_the_line(self):
        # a path from the terminal to n31 in parallel with the 6.8 ohm chain
        # takes 6.8 / (6.8 + R) of the current: 9.5 % at 64.8 ohm, 10.5 % at 58.0 ohm
        for ohm, walks in (("64.8", True), ("58.0", False)):
            branched = NETLIST.format(first="4.0", second="2.8").replace(
                ".ends", f"Rw6 out__a_1t20 out__a_1n31 {ohm}\n.ends")
            path = self.write("leg.spice", branched)
            if walks:
                total, start, end = leg_wire.extracted_figure(path)
                self.assertAlmostEqual(total, 6.8)
                self.assertEqual(end, "out__a_1n31")
            else:
                with self.assertRaises(leg_wire.CheckError):
                    leg_wire.extracted_figure(path)

    def test_agreement_passes(self):
        self.assertEqual(self.run_check("6.544"), 0)

    def test_just_inside_and_past_the_tolerance(self):
        self.assertEqual(self.run_check(f"{6.8 * 1.249:.4f}"), 0)
        self.assertEqual(self.run_check(f"{6.8 * 1.251:.4f}"), 1)
        self.assertEqual(self.run_check(f"{6.8 * 0.751:.4f}"), 0)
        self.assertEqual(self.run_check(f"{6.8 * 0.749:.4f}"), 1)

    def test_factor_of_two_fails_either_way(self):
        self.assertEqual(self.run_check("13.6"), 1)
        self.assertEqual(self.run_check("3.4"), 1)

    def test_missing_inputs_fail(self):
        report = self.write("leg.wires", REPORT.format(ohm="6.5"))
        self.assertEqual(leg_wire.main(["x", report, os.path.join(self.folder.name, "none.spice")]), 1)
        spice = self.write("leg.spice", NETLIST.format(first="4", second="2.8"))
        self.assertEqual(leg_wire.main(["x", os.path.join(self.folder.name, "none.wires"), spice]), 1)
        self.assertEqual(leg_wire.main(["x", report]), 2)

    def test_report_without_the_wire_fails(self):
        report = self.write("leg.wires", "wire ohm\ntop 6.2\n")
        spice = self.write("leg.spice", NETLIST.format(first="4", second="2.8"))
        self.assertEqual(leg_wire.main(["x", report, spice]), 1)

    def test_garbled_figures_fail(self):
        self.assertEqual(self.run_check("six"), 1)
        self.assertEqual(self.run_check("6.5", first="4.0ohm"), 1)

    def test_capacitance_only_netlist_fails(self):
        text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("R"))
        self.assertEqual(self.run_check("6.5", netlist=text), 1)

    def test_no_or_two_resistor_ends_on_the_net_fail(self):
        none = NETLIST.format(first="4", second="2.8").replace("out__a_1t20 VSS sky130", "x_9 VSS sky130")
        self.assertEqual(self.run_check("6.5", netlist=none), 1)
        two = NETLIST.format(first="4", second="2.8").replace(
            ".ends", "X20 out__a_1n31 net_8 VSS sky130_fd_pr__res_high_po_1p41 l=285.16\n.ends")
        self.assertEqual(self.run_check("6.5", netlist=two), 1)


if __name__ == "__main__":
    unittest.main()
