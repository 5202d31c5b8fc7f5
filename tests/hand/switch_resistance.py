#!/usr/bin/env python3
"""Leg switch on-resistance at tt and ss_cold from kit operating points, against the switch bench.

usage: switch_resistance.py [--listed NAME:PERCENT] BENCH_FOLDER

With --listed, NAME (r_low_ohm or r_high_ohm) may stand above its hand figure
by more than the tolerance and at most PERCENT, as a listed miss of
signoff/pending; anything else that misses fails, as do a missing or
garbled log and a failed ngspice run."""

import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

TOLERANCE = 0.15
PROBE_V = 0.001

# tt, and ss_cold, where the two states differ most, so that swapped states show
CORNERS = (("tt", "tt", 1.8, 27), ("ss_cold", "ss", 1.62, -40))

# layout facts of the leg switch: fingers of at most 4 um, licon 0.17 um at a
# 0.34 um pitch, 0.06 um of diffusion past the end cuts
FINGER_MAX_UM = 4.0
CUT_UM = 0.17
CUT_PITCH_UM = 0.34
CUT_END_UM = 0.06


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


def device_currents(switch, models, process="tt", vdd=1.8, temp=27):
    """Drain currents of each switch device at PROBE_V across it, in both states."""
    length = switch["l_um"]
    deck = f"""switch devices at kit operating points
.lib {models} {process}
.temp {temp}
* low state: the VREFL gate, nfet gate high, pfet gate low, both near VREFL = 0
XNL nl vdd 0 0 sky130_fd_pr__nfet_01v8 w={switch["vrefl_nfet_w_um"]} l={length}
XPL pl 0 0 vdd sky130_fd_pr__pfet_01v8 w={switch["vrefl_pfet_w_um"]} l={length}
* high state: the VREFH gate, nfet gate high, pfet gate low, both near VREFH = VDD
XNH nh vdd vdd 0 sky130_fd_pr__nfet_01v8 w={switch["vrefh_nfet_w_um"]} l={length}
XPH ph 0 vdd vdd sky130_fd_pr__pfet_01v8 w={switch["vrefh_pfet_w_um"]} l={length}
VDD vdd 0 {vdd}
VNL nl 0 {PROBE_V}
VPL pl 0 {PROBE_V}
VNH nh 0 {vdd - PROBE_V}
VPH ph 0 {vdd - PROBE_V}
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


def contact_ohms(tech_path):
    """Resistance of one diffusion contact cut, n and p, from Magic's extraction rules."""
    if not os.path.isfile(tech_path):
        raise CheckError(f"no Magic tech file at {tech_path}")
    values = {}
    with open(tech_path) as tech:
        for line in tech:
            match = re.match(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", line)
            if match and match.group(1) in ("ndc,nsc", "pdc,psc") and match.group(1) not in values:
                values[match.group(1)] = int(match.group(2)) / 1000.0
    if len(values) != 2:
        raise CheckError(f"{tech_path} gives no ndc and pdc contact resistance")
    return {"n": values["ndc,nsc"], "p": values["pdc,psc"]}


def terminal_ohms(width_um, cut_ohms):
    """Source plus drain contact resistance of a device split into fingers."""
    fingers = math.ceil(width_um / FINGER_MAX_UM - 1e-9)
    finger = width_um / fingers
    cuts = math.floor((finger - 2 * CUT_END_UM - CUT_UM) / CUT_PITCH_UM + 1e-9) + 1
    columns = fingers + 1
    sources, drains = (columns + 1) // 2, columns // 2
    return cut_ohms / cuts * (1.0 / sources + 1.0 / drains)


def hand_resistances(currents, series=None):
    """Each state's resistance as its two devices in parallel, each R = V / I plus its contacts."""
    series = series or {"vnl": 0.0, "vpl": 0.0, "vnh": 0.0, "vph": 0.0}

    def branch(name):
        return PROBE_V / currents[name] + series[name] if currents[name] > 0 else math.inf

    low = 1.0 / (1.0 / branch("vnl") + 1.0 / branch("vpl"))
    high = 1.0 / (1.0 / branch("vnh") + 1.0 / branch("vph"))
    return {"r_low_ohm": low, "r_high_ohm": high}


def state_failure(name, hand, bench, tolerance=TOLERANCE):
    """Why one state's bench figure misses its hand figure, or None."""
    if hand[name] <= 0 or bench[name] <= 0:
        return f"{name}: hand {hand[name]:.1f}, bench {bench[name]:.1f}, not positive"
    error = bench[name] / hand[name] - 1.0
    if abs(error) > tolerance:
        return f"{name}: hand {hand[name]:.1f}, bench {bench[name]:.1f}, {100 * error:+.1f} %"
    return None


def parse_listed(text):
    """A listed miss, NAME:PERCENT: the figure NAME may stand above the hand
    figure by more than the tolerance, up to PERCENT, and nothing else may fail."""
    name, sep, percent = text.partition(":")
    if name not in ("r_low_ohm", "r_high_ohm") or not sep:
        raise CheckError(f"--listed {text}: not r_low_ohm:PERCENT or r_high_ohm:PERCENT")
    try:
        bound = float(percent) / 100.0
    except ValueError:
        raise CheckError(f"--listed {text}: {percent} is not a percentage")
    if not math.isfinite(bound) or bound <= TOLERANCE:
        raise CheckError(f"--listed {text}: the listed miss must lie above the {100 * TOLERANCE:.0f} % tolerance")
    return name, bound


def judge(hand, bench, listed=None, tolerance=TOLERANCE):
    """Failures and listed misses of one corner. A listed miss is the listed
    figure above the hand figure by more than the tolerance and at most its
    listed bound; any other difference past the tolerance is a failure."""
    listed = listed or {}
    failures, misses = [], []
    for name in ("r_low_ohm", "r_high_ohm"):
        message = state_failure(name, hand, bench, tolerance)
        if message is None:
            continue
        error = bench[name] / hand[name] - 1.0 if hand[name] > 0 and bench[name] > 0 else math.nan
        if name in listed and 0.0 < error <= listed[name]:
            misses.append(f"{message}, within the listed {100 * listed[name]:.0f} %")
        else:
            failures.append(message)
    return failures, misses


def compare(hand, bench, tolerance=TOLERANCE):
    """Every state past the tolerance, with nothing listed."""
    return judge(hand, bench, None, tolerance)[0]


def main(argv):
    args = argv[1:]
    listed = {}
    try:
        while len(args) > 1 and args[0] == "--listed":
            name, bound = parse_listed(args[1])
            listed[name] = bound
            args = args[2:]
    except CheckError as error:
        print(f"hand check: FAIL {error}")
        return 2
    if len(args) != 1 or args[0].startswith("--"):
        print("usage: switch_resistance.py [--listed NAME:PERCENT] BENCH_FOLDER", file=sys.stderr)
        return 2
    folder = args[0]
    failures, misses = [], []
    print("| corner | state | hand (ohm) | bench (ohm) |")
    print("|---|---|---|---|")
    try:
        with open("design/dac12.toml", "rb") as handle:
            switch = tomllib.load(handle)["switch"]
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
        models = os.path.join(kit, "libs.tech/combined/sky130.lib.spice")
        if not os.path.isfile(models):
            raise CheckError(f"no models at {models}")
        cuts = contact_ohms(os.path.join(kit, "libs.tech/magic/sky130A.tech"))
        series = {"vnl": terminal_ohms(switch["vrefl_nfet_w_um"], cuts["n"]),
                  "vpl": terminal_ohms(switch["vrefl_pfet_w_um"], cuts["p"]),
                  "vnh": terminal_ohms(switch["vrefh_nfet_w_um"], cuts["n"]),
                  "vph": terminal_ohms(switch["vrefh_pfet_w_um"], cuts["p"])}
        for corner, process, vdd, temp in CORNERS:
            bench = bench_figures(os.path.join(folder, corner, "run.log"))
            hand = hand_resistances(device_currents(switch, models, process, vdd, temp), series)
            for name in ("r_low_ohm", "r_high_ohm"):
                print(f"| {corner} | {name} | {hand[name]:.1f} | {bench[name]:.1f} |")
            failed, missed = judge(hand, bench, listed)
            failures += [f"{corner} {failure}" for failure in failed]
            misses += [f"{corner} {miss}" for miss in missed]
    except (CheckError, OSError, KeyError, tomllib.TOMLDecodeError, subprocess.TimeoutExpired) as error:
        print(f"hand check: FAIL {error}")
        return 1
    for miss in misses:
        print(f"hand check: listed miss {miss}")
    for failure in failures:
        print(f"hand check: FAIL {failure}")
    if failures:
        return 1
    but = f", but for the listed miss of {', '.join(sorted(listed))}" if misses else ""
    print(f"hand check: switch resistances agree within {100 * TOLERANCE:.0f} %{but} "
          f"(contacts of the VREFL nfet {series['vnl']:.1f} ohm, the VREFH pfet {series['vph']:.1f} ohm)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
