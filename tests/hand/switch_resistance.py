#!/usr/bin/env python3
"""Leg switch on-resistance at tt from kit operating points, against the switch bench."""

import os
import re
import subprocess
import sys
import tempfile
import tomllib

TOLERANCE = 0.05
VDD = 1.8
PROBE_V = 0.001


class CheckError(Exception):
    pass


def bench_figures(path):
    if not os.path.isfile(path):
        raise CheckError(f"no bench log at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^\s*(r_\w+_ohm)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"unreadable figure in {path}: {line.strip()}")
    for name in ("r_high_ohm", "r_low_ohm"):
        if name not in figures:
            raise CheckError(f"{path} prints no {name}")
    return figures


def device_currents(switch, models):
    """Drain currents of each switch device at PROBE_V across it, in both states."""
    w_n, w_p, length = switch["nfet_w_um"], switch["pfet_w_um"], switch["l_um"]
    deck = f"""switch devices at kit operating points
.lib {models} tt
.temp 27
* low state: nfet gate high, pfet gate low, both near VREFL = 0
XNL nl vdd 0 0 sky130_fd_pr__nfet_01v8 w={w_n} l={length}
XPL pl 0 0 vdd sky130_fd_pr__pfet_01v8 w={w_p} l={length}
* high state: nfet gate high, pfet gate low, both near VREFH = VDD
XNH nh vdd vdd 0 sky130_fd_pr__nfet_01v8 w={w_n} l={length}
XPH ph 0 vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={length}
VDD vdd 0 {VDD}
VNL nl 0 {PROBE_V}
VPL pl 0 {PROBE_V}
VNH nh 0 {VDD - PROBE_V}
VPH ph 0 {VDD - PROBE_V}
.control
op
print i(vnl) i(vpl) i(vnh) i(vph)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "devices.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise CheckError(f"ngspice failed: {result.stderr[-500:]}")
    currents = {}
    for name in ("vnl", "vpl", "vnh", "vph"):
        match = re.search(rf"i\({name}\)\s*=\s*(\S+)", result.stdout)
        if not match:
            raise CheckError(f"ngspice printed no i({name})")
        currents[name] = abs(float(match.group(1)))
    return currents


def hand_resistances(currents):
    """Each state's resistance as the two devices in parallel, R = V / I each."""
    low = 1.0 / (currents["vnl"] / PROBE_V + currents["vpl"] / PROBE_V)
    high = 1.0 / (currents["vnh"] / PROBE_V + currents["vph"] / PROBE_V)
    return {"r_low_ohm": low, "r_high_ohm": high}


def compare(hand, bench, tolerance=TOLERANCE):
    failures = []
    for name in ("r_low_ohm", "r_high_ohm"):
        if hand[name] <= 0 or bench[name] <= 0:
            failures.append(f"{name}: hand {hand[name]:.1f}, bench {bench[name]:.1f}, not positive")
            continue
        error = bench[name] / hand[name] - 1.0
        if abs(error) > tolerance:
            failures.append(f"{name}: hand {hand[name]:.1f}, bench {bench[name]:.1f}, {100 * error:+.1f} %")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: switch_resistance.py BENCH_LOG", file=sys.stderr)
        return 2
    try:
        with open("design/dac12.toml", "rb") as handle:
            switch = tomllib.load(handle)["switch"]
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                              "libs.tech/combined/sky130.lib.spice")
        if not os.path.isfile(models):
            raise CheckError(f"no models at {models}")
        bench = bench_figures(argv[1])
        hand = hand_resistances(device_currents(switch, models))
    except (CheckError, OSError, KeyError, tomllib.TOMLDecodeError, subprocess.TimeoutExpired) as error:
        print(f"hand check: FAIL {error}")
        return 1
    print("| state | hand (ohm) | bench at tt (ohm) |")
    print("|---|---|---|")
    for name in ("r_low_ohm", "r_high_ohm"):
        print(f"| {name} | {hand[name]:.1f} | {bench[name]:.1f} |")
    failures = compare(hand, bench)
    for failure in failures:
        print(f"hand check: FAIL {failure}")
    if failures:
        return 1
    print(f"hand check: switch resistances agree within {100 * TOLERANCE:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
