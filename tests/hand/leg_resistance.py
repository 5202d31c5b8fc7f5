#!/usr/bin/env python3
"""Leg resistance 2R at tt from the kit's p+ poly resistor model, against the leg bench."""

import math
import os
import re
import sys
import tomllib

TOLERANCE = 0.01
FIGURES = ("r_units_ohm", "r_high_ohm", "r_low_ohm")

# Magic extracts each stripe 0.16 um longer than its drawn body, and the
# netlist writes that length
EXTRACTED_EXTRA_UM = 0.16

MODEL = "sky130_fd_pr__res_high_po"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class CheckError(Exception):
    pass


def logical_lines(path):
    """SPICE lines with their continuations joined and comment lines dropped."""
    if not os.path.isfile(path):
        raise CheckError(f"no model file {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def find(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise CheckError(f"kit number not found: {what}")
    return [float(group) if re.fullmatch(NUMBER, group) else group for group in match.groups()]


def corner_parameter(path, name):
    """A {nominal+corner_factor*shift} parameter, with corner_factor = 1 as in the bench."""
    text = "\n".join(logical_lines(path))
    mc_term = r"(?:\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*A?GAUSS\([^)]*\))?"
    nominal, shift = find(rf"^\.param\s+{name}\s*=\s*\{{{NUMBER}\+corner_factor\*{NUMBER}\}}{mc_term}\s*$",
                          text, f"{name} in {path}")
    return nominal + shift


def read_kit(models_dir, width_um):
    """The numbers of one high_po stripe of this width at the tt process and nominal resistance."""
    continuous = os.path.join(models_dir, "continuous")
    resistors = logical_lines(os.path.join(continuous, "models_resistors.spice"))
    try:
        start = next(i for i, line in enumerate(resistors) if re.match(rf"\.subckt\s+{MODEL}\s", line))
        end = next(i for i in range(start, len(resistors)) if re.match(rf"\.ends\s+{MODEL}\s*$", resistors[i]))
    except StopIteration:
        raise CheckError(f"kit number not found: no subcircuit {MODEL} in models_resistors.spice")
    body = "\n".join(resistors[start:end])

    kit = {}
    kit["dw"], kit["dw_polycd"] = find(rf"rbody_dw\s*=\s*\{{{NUMBER}\+sw_polycd\*{NUMBER}\}}", body, "rbody_dw")
    kit["rhead_ps"] = find(rf"rhead_ps\s*=\s*{NUMBER}", body, "rhead_ps")[0]
    kit["crowding"], kit["crowding_w"] = find(
        rf"weff\s*=\s*\{{w\+rbody_dw-{NUMBER}\*max\({NUMBER}-w,0\)\+2\*sw_polycd\}}", body, "weff")
    kit["leff_extra"] = find(rf"leff\s*=\s*\{{l\+{NUMBER}\}}", body, "leff")[0]
    kit["head_dw"], kit["head_l"] = find(
        rf"^rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{{weff\+{NUMBER}\}}\s+l\s*=\s*{NUMBER}\s*$", body, "rhead")
    find(r"^rbody\s+rb\s+r1\s+rbody_model\s+w\s*=\s*\{weff\}\s+l\s*=\s*\{leff\}\s*$", body, "rbody")

    # The mismatch factor inside each rsh is gated by MC_MM_SWITCH, which is 0
    # outside Monte Carlo. The head model has no tc, so it is taken at any temperature.
    find(r"^\.model\s+rhead_model\s+r\s+rsh\s*=\s*\{rhead_ps\*sw_poly_head_res\*\(1\+[^{}]*MC_MM_SWITCH[^{}]*\}\s*$",
         body, "rhead_model")
    tc1_name, tc2_name, kit["tnom"] = find(
        r"^\.model\s+rbody_model\s+r\s+rsh\s*=\s*\{sw_sky130_fd_pr__res_high_po_rs\*\(1\+[^{}]*MC_MM_SWITCH[^{}]*\}"
        rf"\s+tc1\s*=\s*\{{(\w+)\}}\s+tc2\s*=\s*\{{(\w+)\}}\s+tnom\s*=\s*{NUMBER}\s*$", body, "rbody_model")
    everything = "\n".join(resistors)
    kit["tc1"] = find(rf"^\.param\s+{tc1_name}\s*=\s*{NUMBER}\s*$", everything, tc1_name)[0]
    kit["tc2"] = find(rf"^\.param\s+{tc2_name}\s*=\s*{NUMBER}\s*$", everything, tc2_name)[0]

    # At tt, sw_polycd is {0.0+corner_factor*0.0} in parameters_fet_tt.spice,
    # and the head and sheet factors in parameters_res_nom.spice shift by 0.0.
    # Their Monte Carlo terms are gated by MC_PR_SWITCH = 0, so only the
    # nominal values count.
    kit["polycd"] = corner_parameter(os.path.join(continuous, "parameters_fet_tt.spice"), "sw_polycd")
    kit["head_factor"] = corner_parameter(os.path.join(continuous, "parameters_res_nom.spice"), "sw_poly_head_res")
    kit["rs"] = corner_parameter(os.path.join(continuous, "parameters_res_nom.spice"),
                                 "sw_sky130_fd_pr__res_high_po_rs")

    # the fixed-width device the netlist names must be this width of the model
    hundredths = round(width_um * 100)
    device = f"{MODEL}_{hundredths // 100}p{hundredths % 100:02d}"
    wrappers = "\n".join(logical_lines(os.path.join(models_dir, "rescap/sky130_fd_pr__model__res.model.spice")))
    kit["width"] = find(rf"^\.subckt\s+{device}\s[^\n]*\n\w+\s+r0\s+r1\s+sub\s+{MODEL}\s+l=l\s+w={NUMBER}\s",
                         wrappers, f"subcircuit {device}")[0]
    if abs(kit["width"] - width_um) > 1e-9:
        raise CheckError(f"{device} is {kit['width']} um wide, the design's unit {width_um} um")
    kit["device"] = device
    return kit


def stripe_ohms(kit, length_um, temp):
    """Head and body of one stripe, as the kit's subcircuit builds them."""
    width = kit["width"]
    polycd = kit["polycd"]
    weff = width + kit["dw"] + polycd * kit["dw_polycd"] - kit["crowding"] * max(kit["crowding_w"] - width, 0.0) \
        + 2 * polycd
    leff = length_um + kit["leff_extra"]
    head = kit["rhead_ps"] * kit["head_factor"] * kit["head_l"] / (weff + kit["head_dw"])
    rise = temp - kit["tnom"]
    body = kit["rs"] * leff / weff * (1 + kit["tc1"] * rise + kit["tc2"] * rise**2)
    return head, body


def two_units_ohms(kit, unit, temp):
    head, body = stripe_ohms(kit, unit["segment_length_um"] + EXTRACTED_EXTRA_UM, temp)
    return 2 * unit["segments"] * (head + body)


def bench_figures(path):
    if not os.path.isfile(path):
        raise CheckError(f"no bench log at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match or match.group(1) not in FIGURES:
                continue
            name = match.group(1)
            if name in figures:
                raise CheckError(f"{path} prints {name} twice")
            try:
                figures[name] = float(match.group(2))
            except ValueError:
                raise CheckError(f"unreadable figure in {path}: {line.strip()}")
            if not math.isfinite(figures[name]):
                raise CheckError(f"unreadable figure in {path}: {line.strip()}")
    for name in FIGURES:
        if name not in figures:
            raise CheckError(f"{path} prints no {name}")
    return figures


def compare(hand, bench, tolerance=TOLERANCE):
    failures = []
    for name in FIGURES:
        if hand <= 0 or bench[name] <= 0:
            failures.append(f"{name}: hand {hand:.0f}, bench {bench[name]:.0f}, not positive")
            continue
        error = bench[name] / hand - 1.0
        if abs(error) > tolerance:
            failures.append(f"{name}: hand {hand:.0f}, bench {bench[name]:.0f}, {100 * error:+.3f} %")
    return failures


def tt_temperature(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == "tt":
            return float(corner["temp"])
    raise CheckError(f"{path} has no tt corner")


def main(argv):
    if len(argv) != 2:
        print("usage: leg_resistance.py BENCH_FOLDER", file=sys.stderr)
        return 2
    try:
        with open("design/dac12.toml", "rb") as handle:
            unit = tomllib.load(handle)["unit"]
        temp = tt_temperature("signoff/dac12.limits.toml")
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                              "libs.tech/combined")
        kit = read_kit(models, unit["width_um"])
        head, body = stripe_ohms(kit, unit["segment_length_um"] + EXTRACTED_EXTRA_UM, temp)
        hand = two_units_ohms(kit, unit, temp)
        bench = bench_figures(os.path.join(argv[1], "tt", "run.log"))
    except (CheckError, OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"hand check: FAIL {error}")
        return 1

    print(f"{kit['device']} l = {unit['segment_length_um'] + EXTRACTED_EXTRA_UM:g} um at {temp:g} C: "
          f"head {head:.1f} ohm, body {body:.1f} ohm, {2 * unit['segments']} stripes")
    print("| figure | hand 2R (ohm) | bench (ohm) | bench / hand |")
    print("|---|---|---|---|")
    for name in FIGURES:
        print(f"| {name} | {hand:.0f} | {bench[name]:.0f} | {bench[name] / hand:.6f} |")
    failures = compare(hand, bench)
    for failure in failures:
        print(f"hand check: FAIL tt {failure}")
    if failures:
        return 1
    print(f"hand check: leg resistances at tt agree with 2R within {100 * TOLERANCE:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
