#!/usr/bin/env python3
"""ibias's mirror errors over the mirror bench's samples, every output, and
IBN0's 3 sigma by hand from the kit's threshold mismatch and the units' areas."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib

# IBN0's measured 3 sigma must lie within this fraction of the hand figure:
# 40 samples give its sigma to about 11 %, and a missing stage moves the
# figure by 29 % or more
TOLERANCE = 0.25
OUTPUTS = [f"ibn{k}" for k in range(3, -1, -1)] + [f"ibp{k}" for k in range(3, -1, -1)]
HAND_OUTPUT = "ibn0"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class CheckError(Exception):
    pass


def read_samples(folder, count):
    """Each output's error in percent, one list entry a sample, from tt_sample_1 to tt_sample_COUNT."""
    values = {name: [] for name in OUTPUTS}
    for k in range(1, count + 1):
        log = os.path.join(folder, f"tt_sample_{k}", "run.log")
        if not os.path.isfile(log):
            raise CheckError(f"no run log {log}")
        with open(log) as handle:
            text = handle.read()
        for name in OUTPUTS:
            found = re.findall(rf"^{name}_pct = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise CheckError(f"{log} prints {name}_pct {len(found)} times, not once")
            if not re.fullmatch(NUMBER, found[0]):
                raise CheckError(f"{log}: {name}_pct = {found[0]} is not a number")
            values[name].append(float(found[0]))
    return values


def row_figure(errors):
    """The mirror row's figure for one output: the mean plus or minus 3 sigma, whichever is further from zero."""
    if len(errors) < 2:
        raise CheckError("a 3 sigma figure needs at least two samples")
    mean, sigma = statistics.mean(errors), statistics.stdev(errors)
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def hand_3sigma(units, gm_id_p, gm_id_n, sigma_p, sigma_n):
    """IBN's 3 sigma in percent: the PMOS stage (a unit against the diode's
    `units` units) and the NMOS stage (a unit against its diode unit), each
    device's current moved by gm/Id times its threshold shift."""
    for name, value in [("units", units), ("gm_id_p", gm_id_p), ("gm_id_n", gm_id_n), ("sigma_p", sigma_p), ("sigma_n", sigma_n)]:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CheckError(f"{name} = {value} is not a positive figure")
    pmos = (gm_id_p * sigma_p) ** 2 * (1 + 1 / units)
    nmos = (gm_id_n * sigma_n) ** 2 * 2
    return 300 * math.sqrt(pmos + nmos)


def judge(values, hand, limit):
    """Every output's row figure within `limit`, and IBN0's measured 3 sigma
    within TOLERANCE of the hand figure. Returns the lines to print and the
    failures."""
    lines, failures = [], []
    for name in OUTPUTS:
        if name not in values:
            raise CheckError(f"no samples of {name}")
        mean, sigma, figure = row_figure(values[name])
        lines.append(f"{name}: mean {mean:+.3f} %, sigma {sigma:.3f} %, mean and 3 sigma {figure:.3f} % (at most {limit})")
        if figure > limit:
            failures.append(f"{name}: {figure:.3f} % is over the mirror row's {limit} %")
    _, sigma, _ = row_figure(values[HAND_OUTPUT])
    ratio = 3 * sigma / hand
    lines.append(f"{HAND_OUTPUT}: 3 sigma {3 * sigma:.3f} % over 40 samples against {hand:.3f} % by hand, ratio {ratio:.3f}")
    if abs(ratio - 1) > TOLERANCE:
        failures.append(f"{HAND_OUTPUT}'s 3 sigma is {ratio:.3f} of the hand figure, outside 1 +- {TOLERANCE}")
    return lines, failures


def netlist_units(path):
    """(PMOS W, L), (NMOS W, L) of the mirror units and the diode's unit count, from ibias's netlist."""
    if not os.path.isfile(path):
        raise CheckError(f"no netlist {path}")
    with open(path) as handle:
        text = handle.read()

    def size(device):
        match = re.search(rf"^{device} \S+ \S+ \S+ \S+ \S+ w={NUMBER} l={NUMBER}\s*$", text, re.MULTILINE)
        if not match:
            raise CheckError(f"no {device} in {path}")
        return float(match.group(1)), float(match.group(2))

    units = len(re.findall(r"^XM3_\d+ ", text, re.MULTILINE))
    if units < 1:
        raise CheckError(f"no PMOS diode units XM3_* in {path}")
    return size("XMP0"), size("XMN0"), units


def kit_mismatch(models_dir):
    """Threshold mismatch coefficients (V um) of nfet_01v8 and pfet_01v8 from models_global.spice."""
    path = os.path.join(models_dir, "continuous", "models_global.spice")
    if not os.path.isfile(path):
        raise CheckError(f"no model file {path}")
    with open(path) as handle:
        text = handle.read()
    out = {}
    for kind in ("nfet", "pfet"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*{NUMBER}", text)
        if not match:
            raise CheckError(f"no sw_mm_vth0 of {kind}_01v8 in {path}")
        out[kind] = float(match.group(1))
    return out["nfet"], out["pfet"]


def gm_id(header, pmos, nmos, current_a, vdd):
    """gm/Id of a PMOS and an NMOS unit, each diode-connected at `current_a`, from an ngspice operating point."""
    deck = f"""unit gm/Id
{header}
VDD vdd 0 {vdd}
IP gp 0 {current_a}
XP gp gp vdd vdd sky130_fd_pr__pfet_01v8 w={pmos[0]} l={pmos[1]}
IN vdd gn {current_a}
XN gn gn 0 0 sky130_fd_pr__nfet_01v8 w={nmos[0]} l={nmos[1]}
.control
op
let gp = @m.xp.msky130_fd_pr__pfet_01v8[gm] / {current_a}
let gn = @m.xn.msky130_fd_pr__nfet_01v8[gm] / {current_a}
print gp gn
.endc
.end
"""
    folder = tempfile.mkdtemp(prefix="mirror_hand_")
    try:
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", text, re.IGNORECASE):
        raise CheckError("the gm/Id run of ngspice failed:\n" + text[-2000:])
    values = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^(gp|gn) = {NUMBER}\s*$", text, re.MULTILINE)}
    if set(values) != {"gp", "gn"}:
        raise CheckError("the gm/Id run printed no gp and gn")
    return values["gp"], values["gn"]


def run_header(folder):
    """The model lines of signoff's first tt sample, with the mismatch switch off."""
    path = os.path.join(folder, "tt_sample_1", "run.sp")
    if not os.path.isfile(path):
        raise CheckError(f"no run deck {path}")
    with open(path) as handle:
        text = handle.read().splitlines()[1:]
    if ".include cells.spice" not in text:
        raise CheckError(f"{path} holds no '.include cells.spice'")
    lines = text[:text.index(".include cells.spice")]
    return "\n".join(line.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0") for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff's mirror runs, the folder that holds tt_sample_N")
    parser.add_argument("--netlist", default="build/netlist/ibias.spice")
    parser.add_argument("--limits", default="signoff/dac12.limits.toml")
    args = parser.parse_args(argv)
    try:
        with open(args.limits, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        row = rows.get("mirror_mc")
        if not row or "max" not in row or "samples" not in row:
            raise CheckError(f"{args.limits} holds no mirror_mc row with max and samples")
        values = read_samples(args.runs, row["samples"])
        pmos, nmos, units = netlist_units(args.netlist)
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set")
        a_n, a_p = kit_mismatch(os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined"))
        gp, gn = gm_id(run_header(args.runs), pmos, nmos, 1e-6, 1.8)
        sigma_p, sigma_n = a_p / math.sqrt(pmos[0] * pmos[1]), a_n / math.sqrt(nmos[0] * nmos[1])
        hand = hand_3sigma(units, gp, gn, sigma_p, sigma_n)
        print(f"hand: gm/Id {gp:.2f} and {gn:.2f} /V, threshold sigma {1e3 * sigma_p:.3f} and {1e3 * sigma_n:.3f} mV (PMOS {pmos[0]} x {pmos[1]}, NMOS {nmos[0]} x {nmos[1]} um)")
        lines, failures = judge(values, hand, row["max"])
    except (CheckError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"mirror: {error}")
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"mirror: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
