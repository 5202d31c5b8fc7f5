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
        bench = {"r_low_ohm": 209.8, "r_high_ohm": 237.6}
        self.assertEqual(check.compare(self.hand, bench), [])

    def test_just_past_fails_on_either_side(self):
        self.assertEqual(len(check.compare(self.hand, {"r_low_ohm": 210.2, "r_high_ohm": 250.0})), 1)
        self.assertEqual(len(check.compare(self.hand, {"r_low_ohm": 200.0, "r_high_ohm": 237.4})), 1)

    def test_either_state_alone_fails(self):
        low_off = check.compare(self.hand, {"r_low_ohm": 400.0, "r_high_ohm": 250.0})
        high_off = check.compare(self.hand, {"r_low_ohm": 200.0, "r_high_ohm": 500.0})
        self.assertTrue(low_off[0].startswith("r_low_ohm"))
        self.assertTrue(high_off[0].startswith("r_high_ohm"))

    def test_swapped_states_fail(self):
        bench = {"r_low_ohm": 250.0, "r_high_ohm": 200.0}
        self.assertEqual(len(check.compare(self.hand, bench)), 2)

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
        r = check.hand_resistances(currents)
        self.assertAlmostEqual(r["r_low_ohm"], 200.0)
        self.assertAlmostEqual(r["r_high_ohm"], 1.0 / (1e-6 + 4e-3), places=6)


if __name__ == "__main__":
    unittest.main()
