#!/usr/bin/env python3
"""Stand-in for the extracted dac12: a signoff run of a dac12 bench with
signoff's extracted leg switch put into every leg of the schematic.

The run folder's deck and cells are copied, the leg_switch subcircuit in the
cells is swapped for the extracted one, and ngspice runs the copy with
signoff's own .spiceinit, so the bench sees the same mode and models. With
--post, the bench's post command runs afterwards in the project's root, with
SIGNOFF_DIR pointing at the copy.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path


def swap_subckt(cells, name, replacement):
    lines = cells.splitlines()
    start = next((i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {name.lower()} ")), None)
    if start is None:
        raise SystemExit(f"standin: no .subckt {name} in the cells")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise SystemExit(f"standin: .subckt {name} has no .ends")
    body = replacement.splitlines()
    first = next((i for i, l in enumerate(body) if l.lower().startswith(f".subckt {name.lower()} ")), None)
    last = next((i for i in range(len(body) - 1, -1, -1) if body[i].lower().startswith(".ends")), None)
    if first is None or last is None:
        raise SystemExit(f"standin: the replacement holds no whole .subckt {name}")
    if lines[start].split()[1:] != body[first].split()[1:]:
        raise SystemExit(f"standin: ports differ: '{lines[start]}' against '{body[first]}'")
    return "\n".join(lines[:start] + body[first : last + 1] + lines[end + 1 :]) + "\n"


def find_spiceinit(run, given=None):
    """signoff's .spiceinit: the one given, or the one in a spice/ folder above the run."""
    spiceinit = given or next((p / "spice" / ".spiceinit" for p in run.parents if (p / "spice" / ".spiceinit").is_file()), None)
    if spiceinit is None or not spiceinit.is_file():
        raise SystemExit(f"standin: no signoff .spiceinit above {run}")
    return spiceinit


def run_copy(out, spiceinit, deck, cells, post=None, env=None, name="standin"):
    """Write the deck and cells into a fresh folder `out`, run ngspice there
    with signoff's .spiceinit, then the post in the project's root with
    SIGNOFF_DIR pointing at the copy. Returns the first non-zero status."""
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    shutil.copy(spiceinit, out / ".spiceinit")
    (out / "run.sp").write_text(deck)
    (out / "cells.spice").write_text(cells)
    start = time.time()
    with open(out / "run.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    print(f"{name}: ngspice exited {status} after {time.time() - start:.0f} s in {out}")
    if status != 0 or not post:
        return status
    env = dict(os.environ, SIGNOFF_DIR=str(out), **(env or {}))
    with open(out / "post.log", "w") as log:
        status = subprocess.call(["bash", "-e", "-o", "pipefail", "-c", post], stdout=log, stderr=subprocess.STDOUT, env=env)
    print(f"{name}: post exited {status} in {out}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a signoff run folder holding run.sp and cells.spice")
    parser.add_argument("out", type=Path, help="folder for the stand-in run")
    parser.add_argument("--switch", type=Path, default=Path("build/extracted/leg_switch.spice"))
    parser.add_argument("--spiceinit", type=Path, help="signoff's .spiceinit (default: the run's spice/ folder)")
    parser.add_argument("--post", help="the bench's post command, run after ngspice")
    args = parser.parse_args()

    run = args.run.resolve()
    spiceinit = find_spiceinit(run, args.spiceinit)
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"standin: {run / name} is missing")
    cells = swap_subckt((run / "cells.spice").read_text(), "leg_switch", args.switch.read_text())
    sys.exit(run_copy(args.out.resolve(), spiceinit, (run / "run.sp").read_text(), cells, args.post))


if __name__ == "__main__":
    main()
