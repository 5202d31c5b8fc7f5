import math
import os
import shutil
import tempfile
import unittest

import mirror as check

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


def write_samples(folder, values, skip=None, garble=None):
    """Sample logs tt_sample_1.. holding each output's error; `values` maps an output to its list."""
    count = len(next(iter(values.values())))
    for k in range(1, count + 1):
        if k == skip:
            continue
        path = os.path.join(folder, f"tt_sample_{k}")
        os.makedirs(path, exist_ok=True)
        lines = []
        for name in check.OUTPUTS:
            value = f"{values[name][k - 1]:.10e}"
            if garble == (k, name):
                value = "4.2e-0x"
            lines.append(f"{name}_pct = {value}")
        with open(os.path.join(path, "run.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def normal_set(sigma, mean=0.0, count=40):
    """A fixed set with exactly this mean and sample sigma."""
    base = [math.sin(1.7 * k + 0.3) for k in range(count)]
    m = sum(base) / count
    s = math.sqrt(sum((b - m) ** 2 for b in base) / (count - 1))
    return [mean + sigma * (b - m) / s for b in base]


class RowFigure(unittest.TestCase):
    def test_mean_and_three_sigma_either_sign(self):
        for mean in (0.5, -0.5):
            _, sigma, figure = check.row_figure(normal_set(0.7, mean))
            self.assertAlmostEqual(sigma, 0.7)
            self.assertAlmostEqual(figure, 2.6)

    def test_one_sample_fails(self):
        with self.assertRaises(check.CheckError):
            check.row_figure([1.0])


class Hand(unittest.TestCase):
    def test_two_stages_by_hand(self):
        # PMOS stage 0.4 % a device, diode of two units; NMOS stage 0.3 %
        value = check.hand_3sigma(2, 8.0, 10.0, 0.0005, 0.0003)
        self.assertAlmostEqual(value, 300 * math.sqrt(0.004 ** 2 * 1.5 + 0.003 ** 2 * 2))

    def test_garbled_figure_fails(self):
        for bad in (float("nan"), 0.0, -1.0, "8"):
            with self.assertRaises(check.CheckError):
                check.hand_3sigma(2, bad, 10.0, 0.0005, 0.0003)


class Judge(unittest.TestCase):
    def values(self, hand_sigma=0.7, other=0.6, mean=0.0):
        values = {name: normal_set(other, mean) for name in check.OUTPUTS}
        values[check.HAND_OUTPUT] = normal_set(hand_sigma)
        return values

    def test_agreement_just_inside_and_past_either_way(self):
        hand = 2.1
        for ratio, passes in [(1.24, True), (1.26, False), (0.76, True), (0.74, False)]:
            _, failures = check.judge(self.values(hand_sigma=ratio * hand / 3), hand, 3.0)
            self.assertEqual(not failures, passes, f"{ratio}: {failures}")

    def test_one_output_just_past_the_row_either_sign(self):
        for mean, passes in [(0.98, True), (1.01, False), (-1.01, False)]:
            values = self.values()
            values["ibp2"] = normal_set(2.0 / 3, mean)
            _, failures = check.judge(values, 2.1, 3.0)
            self.assertEqual(not failures, passes, f"{mean}: {failures}")
            if not passes:
                self.assertTrue(any("ibp2" in f for f in failures))

    def test_the_worse_of_two_outputs_in_either_order(self):
        for first, second in [(0.9, 1.1), (1.1, 0.9)]:
            values = self.values()
            values["ibn3"] = normal_set(0.5, first)
            values["ibn2"] = normal_set(0.5, second)
            _, failures = check.judge(values, 2.1, 2.55)
            self.assertEqual(len(failures), 1)
            self.assertIn("ibn3" if first > second else "ibn2", failures[0])

    def test_missing_output_fails(self):
        values = self.values()
        del values["ibp0"]
        with self.assertRaises(check.CheckError):
            check.judge(values, 2.1, 3.0)


class Samples(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.values = {name: normal_set(0.6) for name in check.OUTPUTS}

    def test_reads_every_sample(self):
        write_samples(self.folder, self.values)
        read = check.read_samples(self.folder, 40)
        self.assertEqual(len(read["ibn0"]), 40)
        self.assertAlmostEqual(read["ibp3"][7], self.values["ibp3"][7])

    def test_missing_sample_fails(self):
        write_samples(self.folder, self.values, skip=17)
        with self.assertRaises(check.CheckError):
            check.read_samples(self.folder, 40)

    def test_garbled_value_fails(self):
        write_samples(self.folder, self.values, garble=(3, "ibn1"))
        with self.assertRaises(check.CheckError):
            check.read_samples(self.folder, 40)

    def test_missing_folder_fails(self):
        with self.assertRaises(check.CheckError):
            check.read_samples(os.path.join(self.folder, "absent"), 40)

    def test_main_fails_on_missing_runs(self):
        limits = os.path.join(ROOT, "signoff", "dac12.limits.toml")
        self.assertEqual(check.main([os.path.join(self.folder, "absent"), "--limits", limits]), 1)


if __name__ == "__main__":
    unittest.main()
