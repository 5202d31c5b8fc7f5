#!/usr/bin/env python3
"""Wall time of every run of a signoff spec folder, from its files' times.

A run starts when signoff writes its deck (run.sp) and ends with the last
file it writes (the post's log, or ngspice's). Each run holds one ngspice
thread, so the sum over a bench's runs is its thread time.
usage: times.py SPEC_DIR [BENCH ...]
"""

import sys
from pathlib import Path


def run_seconds(run):
    deck = run / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"times: no run.sp in {run}")
    files = [p for p in run.iterdir() if p.is_file()]
    return max(p.stat().st_mtime for p in files) - deck.stat().st_mtime


def bench_times(spec, benches=None):
    """(bench, kind, runs, least, most, sum) for each bench and run kind."""
    spec = Path(spec)
    if not spec.is_dir():
        raise SystemExit(f"times: no spec folder {spec}")
    benches = benches or sorted(p.name for p in spec.iterdir() if p.is_dir())
    rows = []
    for bench in benches:
        folder = spec / bench
        if not folder.is_dir():
            raise SystemExit(f"times: no bench folder {folder}")
        groups = {}
        for run in sorted(p for p in folder.iterdir() if p.is_dir()):
            kind = "sample" if "_sample_" in run.name else "corner"
            groups.setdefault(kind, []).append(run_seconds(run))
        if not groups:
            raise SystemExit(f"times: no runs in {folder}")
        for kind, seconds in sorted(groups.items()):
            rows.append((bench, kind, len(seconds), min(seconds), max(seconds), sum(seconds)))
    return rows


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[-1])
    print(f"{'bench':<16} {'runs':>5} {'least s':>8} {'most s':>8} {'thread s':>9}  kind")
    for bench, kind, runs, least, most, total in bench_times(sys.argv[1], sys.argv[2:]):
        print(f"{bench:<16} {runs:>5} {least:>8.1f} {most:>8.1f} {total:>9.0f}  {kind}")


if __name__ == "__main__":
    main()
