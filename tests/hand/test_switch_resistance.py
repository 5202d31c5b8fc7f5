import contextlib
import io
import os
import tempfile
import unittest

import switch_resistance as check


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Compare(unittest.TestCase):
    hand = {"r_low_ohm": 200.0, "r_high_ohm": 250.0}

    def test_inside_passes(self):
        bench = {"r_low_ohm": 229.8, "r_high_ohm": 212.6}
        self.assertEqual(check.compare(self.hand, bench), [])

    def test_just_past_fails_on_either_side(self):
        self.assertEqual(len(check.compare(self.hand, {"r_low_ohm": 230.2, "r_high_ohm": 250.0})), 1)
        self.assertEqual(len(check.compare(self.hand, {"r_low_ohm": 200.0, "r_high_ohm": 212.4})), 1)

    def test_either_state_alone_fails(self):
        low_off = check.compare(self.hand, {"r_low_ohm": 400.0, "r_high_ohm": 250.0})
        high_off = check.compare(self.hand, {"r_low_ohm": 200.0, "r_high_ohm": 500.0})
        self.assertTrue(low_off[0].startswith("r_low_ohm"))
        self.assertTrue(high_off[0].startswith("r_high_ohm"))

    def test_swapped_states_fail(self):
        hand = {"r_low_ohm": 200.0, "r_high_ohm": 300.0}
        bench = {"r_low_ohm": 300.0, "r_high_ohm": 200.0}
        self.assertEqual(len(check.compare(hand, bench)), 2)

    def test_negative_fails(self):
        self.assertEqual(len(check.compare(self.hand, {"r_low_ohm": -200.0, "r_high_ohm": 250.0})), 1)


class BenchLog(unittest.TestCase):
    def test_reads_figures(self):
        path = write("noise\nr_high_ohm = 240.5\nr_low_ohm = 222.7\nr_diff_ohm = 17.8\n")
        self.assertEqual(check.bench_figures(path)["r_low_ohm"], 222.7)
        os.unlink(path)

    def test_missing_file_fails(self):
        with self.assertRaises(check.CheckError):
            check.bench_figures("/nonexistent/run.log")

    def test_missing_figure_fails(self):
        path = write("r_high_ohm = 240.5\n")
        with self.assertRaises(check.CheckError):
            check.bench_figures(path)
        os.unlink(path)

    def test_garbled_figure_fails(self):
        path = write("r_high_ohm = 240.5\nr_low_ohm = nonsense\n")
        with self.assertRaises(check.CheckError):
            check.bench_figures(path)
        os.unlink(path)


class HandFormula(unittest.TestCase):
    def test_parallel_devices(self):
        currents = {"vnl": 5e-6, "vpl": 0.0, "vnh": 1e-9, "vph": 4e-6}
        r = check.hand_resistances(currents, {"vnl": 20.0, "vpl": 30.0, "vnh": 20.0, "vph": 50.0})
        self.assertAlmostEqual(r["r_low_ohm"], 220.0)
        self.assertAlmostEqual(r["r_high_ohm"], 1.0 / (1.0 / (1e6 + 20.0) + 1.0 / 300.0), places=6)

    def test_contacts_of_one_and_four_fingers(self):
        # 4 um: one finger, 11 cuts per column, source and drain one column each
        self.assertAlmostEqual(check.terminal_ohms(4.0, 185.0), 2 * 185.0 / 11)
        # 16 um: four fingers, three source columns and two drain columns of 11 cuts
        self.assertAlmostEqual(check.terminal_ohms(16.0, 585.0), 585.0 / 11 * (1 / 3 + 1 / 2))

    def test_tech_file_without_contacts_fails(self):
        path = write("extract\n resist (allm1)/metal1 125\nend\n")
        with self.assertRaises(check.CheckError):
            check.contact_ohms(path)
        os.unlink(path)

    def test_tech_file_missing_fails(self):
        with self.assertRaises(check.CheckError):
            check.contact_ohms("/nonexistent/sky130A.tech")


class ListedMiss(unittest.TestCase):
    # the figures of signoff sim of the switch bench on 2026-12-24 at ss_cold
    hand = {"r_low_ohm": 135.1, "r_high_ohm": 197.8}
    listed = {"r_low_ohm": 0.31}

    def test_the_listed_state_stands_as_a_miss(self):
        failures, misses = check.judge(self.hand, {"r_low_ohm": 175.7, "r_high_ohm": 209.9}, self.listed)
        self.assertEqual(failures, [])
        self.assertEqual(len(misses), 1)
        self.assertTrue(misses[0].startswith("r_low_ohm"))

    def test_just_past_the_listed_bound_fails(self):
        inside = check.judge(self.hand, {"r_low_ohm": 135.1 * 1.309, "r_high_ohm": 197.8}, self.listed)
        past = check.judge(self.hand, {"r_low_ohm": 135.1 * 1.311, "r_high_ohm": 197.8}, self.listed)
        self.assertEqual((len(inside[0]), len(inside[1])), (0, 1))
        self.assertEqual((len(past[0]), len(past[1])), (1, 0))

    def test_the_listed_state_below_the_hand_fails(self):
        failures, misses = check.judge(self.hand, {"r_low_ohm": 135.1 * 0.8, "r_high_ohm": 197.8}, self.listed)
        self.assertEqual((len(failures), misses), (1, []))

    def test_the_other_state_doubled_fails(self):
        # the high state doubled, with the low state's listed miss beside it
        hand = {"r_low_ohm": 153.4, "r_high_ohm": 141.0}
        failures, misses = check.judge(hand, {"r_low_ohm": 181.7, "r_high_ohm": 282.0}, self.listed)
        self.assertEqual(len(failures), 1)
        self.assertTrue(failures[0].startswith("r_high_ohm"))
        self.assertEqual(len(misses), 1)

    def test_nothing_listed_fails_the_miss(self):
        failures, misses = check.judge(self.hand, {"r_low_ohm": 175.7, "r_high_ohm": 209.9})
        self.assertEqual((len(failures), misses), (1, []))

    def test_a_negative_figure_is_never_a_listed_miss(self):
        failures, _ = check.judge(self.hand, {"r_low_ohm": -175.7, "r_high_ohm": 209.9}, self.listed)
        self.assertEqual(len(failures), 1)

    def test_listed_option(self):
        self.assertEqual(check.parse_listed("r_low_ohm:31"), ("r_low_ohm", 0.31))
        for bad in ("r_low_ohm", "r_low_ohm:", "r_mid_ohm:31", "r_low_ohm:x", "r_low_ohm:10", "r_low_ohm:-5", "r_low_ohm:nan", ":31"):
            with self.assertRaises(check.CheckError, msg=bad):
                check.parse_listed(bad)


def bench_folder(figures):
    """A bench folder with a run.log at tt and ss_cold, each corner's (high, low) figures."""
    folder = tempfile.mkdtemp()
    for corner, (high, low) in figures.items():
        os.makedirs(os.path.join(folder, corner))
        with open(os.path.join(folder, corner, "run.log"), "w") as log:
            if high is not None:
                log.write(f"r_high_ohm = {high}\nr_low_ohm = {low}\nr_diff_ohm = {abs(high - low)}\n")
            else:
                log.write(low)
    return folder


class WholeCheck(unittest.TestCase):
    """main() on bench folders of the design point, with kit operating points from ngspice."""

    # the switch bench on signoff's extraction, 2026-12-24
    RUN = {"tt": (172.3, 181.7), "ss_cold": (209.9, 175.7)}
    LISTED = ["--listed", "r_low_ohm:31"]

    @classmethod
    def setUpClass(cls):
        # the kit operating points do not depend on the bench, so each corner's run once
        cls.device_currents = check.device_currents
        runs = {}

        def once(switch, models, process="tt", vdd=1.8, temp=27):
            key = (models, process, vdd, temp)
            if key not in runs:
                runs[key] = cls.device_currents(switch, models, process, vdd, temp)
            return runs[key]
        check.device_currents = once

    @classmethod
    def tearDownClass(cls):
        check.device_currents = cls.device_currents

    def run_main(self, figures, listed=True):
        folder = bench_folder(figures)
        with contextlib.redirect_stdout(io.StringIO()) as out:
            status = check.main(["switch_resistance.py"] + (self.LISTED if listed else []) + [folder])
        return status, out.getvalue()

    def test_the_run_passes_with_its_listed_miss_only(self):
        status, out = self.run_main(self.RUN)
        self.assertEqual(status, 0, out)
        self.assertEqual(out.count("listed miss"), 3, out)
        status, out = self.run_main(self.RUN, listed=False)
        self.assertEqual(status, 1, out)

    def test_a_doubled_high_state_fails(self):
        status, out = self.run_main({"tt": (344.6, 181.7), "ss_cold": (209.9, 175.7)})
        self.assertEqual(status, 1, out)
        self.assertIn("FAIL tt r_high_ohm", out)

    def test_a_missing_log_fails(self):
        folder = bench_folder({"tt": self.RUN["tt"]})
        with contextlib.redirect_stdout(io.StringIO()) as out:
            status = check.main(["switch_resistance.py"] + self.LISTED + [folder])
        self.assertEqual(status, 1, out.getvalue())
        self.assertIn("no bench log", out.getvalue())

    def test_a_garbled_log_fails(self):
        status, out = self.run_main({"tt": self.RUN["tt"], "ss_cold": (None, "r_high_ohm = 209.9\nr_low_ohm = 17x\n")})
        self.assertEqual(status, 1, out)
        self.assertIn("unreadable figure", out)

    def test_a_bad_option_fails(self):
        folder = bench_folder(self.RUN)
        for args in (["--listed", "r_low_ohm"], ["--listed"], ["--other", "x"], []):
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                status = check.main(["switch_resistance.py"] + args + ([folder] if args != [] else []))
            self.assertNotEqual(status, 0, args)


class FailedRun(unittest.TestCase):
    def test_ngspice_on_a_garbled_model_file_fails(self):
        models = write("* garbled\n.lib tt\n.model broken nonsense\n.endl tt\n")
        switch = {"l_um": 0.18, "vrefl_nfet_w_um": 7, "vrefl_pfet_w_um": 0.42, "vrefh_nfet_w_um": 0.42, "vrefh_pfet_w_um": 28}
        with self.assertRaises(check.CheckError):
            check.device_currents(switch, models)
        os.unlink(models)


if __name__ == "__main__":
    unittest.main()
