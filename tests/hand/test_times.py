import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "studies", "shortform"))
import times  # noqa: E402


def make_run(folder, start, end, files=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for name in files:
        (folder / name).write_text("x")
    os.utime(folder / files[0], (start, start))
    for name in files[1:]:
        os.utime(folder / name, (end, end))


class Times(unittest.TestCase):
    def test_sums_each_kind_and_keeps_least_and_most(self):
        with tempfile.TemporaryDirectory() as d:
            spec = Path(d)
            make_run(spec / "linearity" / "tt", 1000, 1030)
            make_run(spec / "linearity" / "ss_cold", 1000, 1010)
            make_run(spec / "linearity" / "tt_sample_1", 1000, 1008, ("run.sp", "run.log", "post.log"))
            make_run(spec / "linearity" / "tt_sample_2", 1000, 1012)
            rows = times.bench_times(spec)
            self.assertEqual(rows, [("linearity", "corner", 2, 10.0, 30.0, 40.0), ("linearity", "sample", 2, 8.0, 12.0, 20.0)])

    def test_the_last_file_ends_the_run(self):
        with tempfile.TemporaryDirectory() as d:
            run = Path(d) / "supply" / "tt"
            make_run(run, 1000, 1005, ("run.sp", "run.log", "post.log"))
            os.utime(run / "post.log", (1009, 1009))
            self.assertEqual(times.bench_times(d)[0][5], 9.0)

    def test_missing_deck_bench_or_runs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            make_run(Path(d) / "settle" / "tt", 1000, 1005, ("run.log", "post.log"))
            with self.assertRaises(SystemExit):
                times.bench_times(d)
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "leg").mkdir()
            with self.assertRaises(SystemExit):
                times.bench_times(d)
            with self.assertRaises(SystemExit):
                times.bench_times(d, ["nothing"])
        with self.assertRaises(SystemExit):
            times.bench_times("/nonexistent/spec")


if __name__ == "__main__":
    unittest.main()
