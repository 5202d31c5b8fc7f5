#!/usr/bin/env python3
"""The short form on stand-ins of dac12 with shared rails and bus (review E4).

Each fixed case of tests/cases/wires is put into the dac12 schematic of this
sign-off run (studies/shortform/wires.py), swept by the short-form bench and
fitted by the product's post with the same wire file. The end-pinned 2 ohm
rails and bus are also swept over every code at tt and ff_hot, with the
full-sweep bench after the header of the run's own corner.

It fails unless every post with its wires passes, the same sweep fitted
without the wires fails the check, a wire file with rails of a quarter of the
planted ones fits their scale to 4 within 1 %, the rebuild at tt and ff_hot
is within 0.02 LSB of the full sweep on every code, and the leakage read
(the rebuild's VREFH current at code 0) is within 10 nA at tt and 5 % at
ff_hot of the VREFH current that the sweep drew at code 0. A wire file whose
pins sit at the middle, fitted to the end-pinned sweep, must fail the check;
while delrung:shortform:wrong_pins stands in signoff/pending that case is a
listed miss and is printed, not failed.

usage: tests/wires/run.py SPEC_RUNS OUT [--jobs N]
"""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CASES = Path("tests/cases/wires")
DELRUNG = "target/release/delrung"
PLANTED = "rails2_bus2_end"
QUARTER = "rails0.5_bus2_end"
WRONG = "rails2_bus2_middle"
LEAK_NA_TT = 10.0
LEAK_SHARE_FF_HOT = 0.05
QUARTER_TOLERANCE = 0.01
LISTED_WRONG = "delrung:shortform:wrong_pins"

# (folder, bench, corner, wire case); every post runs with its own wires
SHORT = [
    ("tt_rails2_end", "linearity", "tt", "rails2_end"),
    ("tt_rails2_middle", "linearity", "tt", "rails2_middle"),
    ("tt_bus2_end", "linearity", "tt", "bus2_end"),
    ("tt_rails2_bus2_middle", "linearity", "tt", "rails2_bus2_middle"),
    ("tt_rails1_bus1_end", "linearity", "tt", "rails1_bus1_end"),
    ("tt_rails2_bus2_end", "linearity", "tt", PLANTED),
    ("ff_hot_rails2_bus2_end", "linearity", "ff_hot", PLANTED),
    ("supply_ff_cold_rails2_bus2_end", "supply", "ff_cold", PLANTED),
    ("supply_ff_cold_rails2_bus2_middle", "supply", "ff_cold", "rails2_bus2_middle"),
]
FULL = [("full_tt_rails2_bus2_end", "tt"), ("full_ff_hot_rails2_bus2_end", "ff_hot")]
POST = {
    "linearity": f'{DELRUNG} shortform linearity --run "$SIGNOFF_DIR" --wires "$WIRES"',
    "supply": f'{DELRUNG} shortform supply --run "$SIGNOFF_DIR" --wires "$WIRES"',
}


def leak_bound(corner, swept_na):
    """How far the leakage read may lie from the current drawn at code 0, in nA."""
    return LEAK_NA_TT if corner == "tt" else LEAK_SHARE_FF_HOT * abs(swept_na)


def leak_holds(corner, leak_na, swept_na):
    return abs(leak_na - swept_na) <= leak_bound(corner, swept_na)


def scale_holds(value, want):
    return value is not None and abs(value / want - 1) <= QUARTER_TOLERANCE


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            try:
                out[name.strip()] = float(value)
            except ValueError:
                pass
    return out


def standin(runs, out, name, bench, corner, case, deck=None):
    command = [sys.executable, "studies/shortform/wires.py", "standin", str(runs / bench / corner), str(out / name), "--wires", str(CASES / f"{case}.txt")]
    if deck:
        command += ["--deck", deck]
    else:
        command += ["--post", POST[bench]]
    result = subprocess.run(command, capture_output=True, text=True)
    return name, result.returncode, result.stdout + result.stderr


def post(folder, wires=None):
    """The linearity post on a copy of a sweep, so that its curve stays."""
    command = [DELRUNG, "shortform", "linearity", "--run", str(folder)]
    if wires:
        command += ["--wires", str(CASES / f"{wires}.txt")]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def copy_sweep(out, source, name):
    folder = out / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(out / source / "shortform.txt", folder / "shortform.txt")
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="the sign-off run's spec folder")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    out = args.out
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    failures = []

    jobs = [(args.runs, out, name, "linearity", corner, PLANTED, "benches/linearity_full.sp") for name, corner in FULL]
    jobs += [(args.runs, out, *case) for case in SHORT]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: standin(*job), jobs))
    for name, status, text in done:
        print(text.rstrip())
        if status != 0:
            failures.append(f"{name}: the stand-in or its post failed (exit {status})")
            log = out / name / "post.log"
            if log.is_file():
                print(log.read_text())

    print("\n| stand-in | check (LSB) | leak_na | swept_leak_na | fit_current_pct | check_current_pct | scales (VREFH, VREFL, VOUT) |")
    print("|---|---|---|---|---|---|---|")
    posts = {}
    for name, bench, corner, case in SHORT:
        log = out / name / "post.log"
        posts[name] = figures(log.read_text()) if log.is_file() else {}
        f = posts[name]
        scales = ", ".join(f"{f[k]:.4f}" for k in ("scale_vrefh", "scale_vrefl", "scale_vout") if k in f)
        check = f"{f['check_lsb']:.2e}" if "check_lsb" in f else f"window {f.get('window_pct', float('nan')):.4f} %"
        cells = [f"{f.get(k, float('nan')):.2f}" for k in ("leak_na", "swept_leak_na")] + [f"{f.get(k, float('nan')):.3e}" for k in ("fit_current_pct", "check_current_pct")]
        print(f"| {name} | {check} | {' | '.join(cells)} | {scales} |")

    # the same sweep without the wires fails the check
    status, text = post(copy_sweep(out, "tt_rails2_bus2_end", "without_wires"))
    print(f"\nwithout the wires: {text.strip().splitlines()[-1]}")
    if status == 0 or "LSB from the rebuild, over 0.02 LSB" not in text:
        failures.append("the end-pinned sweep fitted without the wires does not fail the check")

    # rails a quarter of the planted ones fit to a scale of 4
    status, text = post(copy_sweep(out, "tt_rails2_bus2_end", "quarter"), QUARTER)
    f = figures(text)
    print(f"quarter rails: scales {f.get('scale_vrefh')}, {f.get('scale_vrefl')}, {f.get('scale_vout')}")
    for key, want in (("scale_vrefh", 4.0), ("scale_vrefl", 4.0), ("scale_vout", 1.0)):
        if status != 0 or not scale_holds(f.get(key), want):
            failures.append(f"quarter rails: {key} is {f.get(key)}, not {want} within {QUARTER_TOLERANCE:.0%} (exit {status})")

    # the rebuild against the full sweep, and the leakage against code 0
    for (name, corner), short in zip(FULL, ("tt_rails2_bus2_end", "ff_hot_rails2_bus2_end")):
        result = subprocess.run([DELRUNG, "shortform", "against", "--rebuilt", str(out / short / "curve.txt"), "--full", str(out / name / "curve.txt")], capture_output=True, text=True)
        print(f"\n{corner}, rebuild against the full sweep:\n{(result.stdout + result.stderr).strip()}")
        if result.returncode != 0:
            failures.append(f"{corner}: the rebuild is not within 0.02 LSB of the full sweep")
        f = posts.get(short, {})
        if "leak_na" not in f or "swept_leak_na" not in f:
            failures.append(f"{corner}: the post printed no leakage")
            continue
        gap = abs(f["leak_na"] - f["swept_leak_na"])
        print(f"{corner}: leakage read {f['leak_na']:.2f} nA, drawn at code 0 {f['swept_leak_na']:.2f} nA, {gap:.2f} nA apart")
        if not leak_holds(corner, f["leak_na"], f["swept_leak_na"]):
            failures.append(f"{corner}: the leakage read is {gap:.2f} nA from the drawn current, over {leak_bound(corner, f['swept_leak_na']):.2f} nA")

    # a wire file with the pins in the wrong place must fail
    status, text = post(copy_sweep(out, "tt_rails2_bus2_end", "wrong_pins"), WRONG)
    f = figures(text)
    print(f"\nmiddle pins on the end-pinned sweep: check {f.get('check_lsb')} LSB, leak {f.get('leak_na')} nA, fit_current_pct {f.get('fit_current_pct')}, check_current_pct {f.get('check_current_pct')}, exit {status}")
    if status != 0 and "LSB from the rebuild, over 0.02 LSB" not in text:
        failures.append(f"the middle pins on the end-pinned sweep fail for another reason than the check: {text.strip().splitlines()[-1]}")
    if status == 0:
        pending = Path("signoff/pending").read_text() if Path("signoff/pending").is_file() else ""
        if any(line.split()[:1] == [LISTED_WRONG] for line in pending.splitlines()):
            print(f"listed miss ({LISTED_WRONG} in signoff/pending): the wrong pins pass the check")
        else:
            failures.append("a wire file with the pins at the middle passes the check on the end-pinned sweep")

    for failure in failures:
        print(f"wires: FAIL {failure}")
    print("wires: pass" if not failures else f"wires: {len(failures)} failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
