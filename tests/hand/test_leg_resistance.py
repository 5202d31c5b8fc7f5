import contextlib
import io
import os
import re
import shutil
import subprocess
import tempfile
import unittest

import leg_resistance as check

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech/combined")
UNIT = {"width_um": 1.41, "segments": 3, "segment_length_um": 285.0}


def ngspice_ohms(temps):
    """Stripes of 1p41 (l = 285.16) and 0p35 (l = 10) at tt, from ngspice with the kit's .lib."""
    lines = ["stripes of p+ poly at tt", f".lib {MODELS}/sky130.lib.spice tt", ".temp 27",
             "XA a 0 0 sky130_fd_pr__res_high_po_1p41 l=285.16",
             "XB b 0 0 sky130_fd_pr__res_high_po_0p35 l=10",
             "IA 0 a 1m", "IB 0 b 1m", ".control"]
    for temp in temps:
        lines += [f"option temp={temp}", "op", "print v(a) v(b)"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "stripes.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed: {result.stderr[-500:]}")
    values = [float(v) * 1e3 for v in re.findall(r"^v\([ab]\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)]
    if len(values) != 2 * len(temps):
        raise AssertionError(f"ngspice printed {len(values)} voltages:\n{result.stdout[-1000:]}")
    return [(values[2 * k], values[2 * k + 1]) for k in range(len(temps))]


class KitModel(unittest.TestCase):
    def test_stripes_agree_with_ngspice(self):
        # 125 C moves the body by 5 %, so the tc sense and tnom show; 0.35 um
        # takes the narrow-width term and a larger share of head
        wide = check.read_kit(MODELS, 1.41)
        narrow = check.read_kit(MODELS, 0.35)
        temps = (27, 125)
        for temp, (ohms_wide, ohms_narrow) in zip(temps, ngspice_ohms(temps)):
            hand_wide = sum(check.stripe_ohms(wide, 285.16, temp))
            hand_narrow = sum(check.stripe_ohms(narrow, 10.0, temp))
            self.assertAlmostEqual(hand_wide / ohms_wide, 1.0, delta=1e-5, msg=f"1p41 at {temp} C")
            self.assertAlmostEqual(hand_narrow / ohms_narrow, 1.0, delta=1e-5, msg=f"0p35 at {temp} C")

    def test_tt_corner_parameters(self):
        kit = check.read_kit(MODELS, 1.41)
        self.assertEqual(kit["polycd"], 0.0)
        self.assertEqual(kit["rs"], 325.0)
        self.assertEqual(kit["tnom"], 30.0)

    def test_two_units(self):
        kit = check.read_kit(MODELS, 1.41)
        head, body = check.stripe_ohms(kit, 285.16, 27)
        self.assertAlmostEqual(check.two_units_ohms(kit, UNIT, 27), 6 * (head + body))


class KitFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in ("continuous", "rescap"):
            os.mkdir(os.path.join(self.folder, name))
        for name in ("continuous/models_resistors.spice", "continuous/parameters_res_nom.spice",
                     "continuous/parameters_fet_tt.spice", "rescap/sky130_fd_pr__model__res.model.spice"):
            shutil.copy(os.path.join(MODELS, name), os.path.join(self.folder, name))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_copy_reads(self):
        self.assertEqual(check.read_kit(self.folder, 1.41)["width"], 1.41)

    def test_missing_folder_fails(self):
        with self.assertRaises(check.CheckError):
            check.read_kit(os.path.join(self.folder, "nokit"), 1.41)

    def test_missing_tc_fails(self):
        self.edit("continuous/models_resistors.spice", ".param   tc1sky130_fd_pr__res_generic_pobody", "* gone")
        with self.assertRaises(check.CheckError):
            check.read_kit(self.folder, 1.41)

    def test_missing_sheet_resistance_fails(self):
        self.edit("continuous/parameters_res_nom.spice", ".param sw_sky130_fd_pr__res_high_po_rs", "* gone")
        with self.assertRaises(check.CheckError):
            check.read_kit(self.folder, 1.41)

    def test_changed_head_fails(self):
        self.edit("continuous/models_resistors.spice", "rhead r0 rb rhead_model w = {weff+0.1558}",
                  "rhead r0 rb rhead_model w = {2*weff}")
        with self.assertRaises(check.CheckError):
            check.read_kit(self.folder, 1.41)

    def test_width_without_device_fails(self):
        with self.assertRaises(check.CheckError):
            check.read_kit(self.folder, 1.23)


class Compare(unittest.TestCase):
    hand = 400000.0

    def test_just_inside_passes_and_just_past_fails_each_way(self):
        for name in check.FIGURES:
            for sign in (1, -1):
                bench = dict.fromkeys(check.FIGURES, self.hand)
                bench[name] = self.hand * (1 + sign * 0.009)
                self.assertEqual(check.compare(self.hand, bench), [], f"{name} {sign * 0.9} %")
                bench[name] = self.hand * (1 + sign * 0.011)
                failures = check.compare(self.hand, bench)
                self.assertEqual(len(failures), 1, f"{name} {sign * 1.1} %")
                self.assertTrue(failures[0].startswith(name))

    def test_negative_fails(self):
        bench = dict.fromkeys(check.FIGURES, self.hand)
        bench["r_low_ohm"] = -self.hand
        self.assertEqual(len(check.compare(self.hand, bench)), 1)


class BenchLog(unittest.TestCase):
    # the leg bench at tt on the design point (signoff sim, 2026-12-24)
    figures = {"r_high_ohm": 389081, "r_low_ohm": 389090, "r_units_ohm": 388804}

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        os.mkdir(os.path.join(self.folder, "tt"))
        self.log = os.path.join(self.folder, "tt", "run.log")
        self.directory = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.directory)
        shutil.rmtree(self.folder)

    def write(self, figures, extra=""):
        with open(self.log, "w") as handle:
            handle.write("No. of Data Rows : 1\n")
            for name, value in figures.items():
                handle.write(f"{name} = {value}\n")
            handle.write("high_ppm = 712.75\n" + extra)

    def run_check(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = check.main(["leg_resistance.py", self.folder])
        return status, output.getvalue()

    def hand(self):
        with open("design/dac12.toml", "rb") as handle:
            unit = check.tomllib.load(handle)["unit"]
        return check.two_units_ohms(check.read_kit(MODELS, unit["width_um"]), unit, 27)

    def test_reads_figures(self):
        self.write(self.figures)
        self.assertEqual(check.bench_figures(self.log), self.figures)

    def test_design_point_passes(self):
        self.write(self.figures)
        status, output = self.run_check()
        self.assertEqual(status, 0, output)
        self.assertNotIn("FAIL", output)

    def test_figures_around_hand_value(self):
        hand = self.hand()
        for sign in (1, -1):
            self.write(dict.fromkeys(check.FIGURES, f"{hand * (1 + sign * 0.009):.0f}"))
            self.assertEqual(self.run_check()[0], 0)
            self.write(dict.fromkeys(check.FIGURES, f"{hand * (1 + sign * 0.011):.0f}"))
            status, output = self.run_check()
            self.assertEqual(status, 1)
            self.assertIn("hand check: FAIL tt r_units_ohm", output)

    def test_missing_log_fails(self):
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("hand check: FAIL no bench log", output)

    def test_missing_units_fails(self):
        figures = dict(self.figures)
        del figures["r_units_ohm"]
        self.write(figures)
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("prints no r_units_ohm", output)

    def test_garbled_number_fails(self):
        for garbled in ("3.9e+0x5", "nan", "inf"):
            self.write(dict(self.figures, r_high_ohm=garbled))
            status, output = self.run_check()
            self.assertEqual(status, 1, garbled)
            self.assertIn("unreadable figure", output)

    def test_empty_value_fails(self):
        self.write({"r_high_ohm": 395982, "r_low_ohm": 396012}, "r_units_ohm = \n")
        self.assertEqual(self.run_check()[0], 1)

    def test_figure_printed_twice_fails(self):
        self.write(self.figures, "r_low_ohm = 396012\n")
        self.assertEqual(self.run_check()[0], 1)


if __name__ == "__main__":
    unittest.main()
