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


if __name__ == "__main__":
    unittest.main()
