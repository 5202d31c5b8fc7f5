#!/usr/bin/env python3
"""Stand-in for dac12 with its shared wires: the VREFH and VREFL rails and
the VOUT bus put into the dac12 schematic of a signoff run folder.

  wires.py uniform --rails OHM --bus OHM --pins end|middle [--out FILE]
      writes a wire file of equal segments, OHM end to end on each wire
  wires.py standin RUN OUT --wires FILE [--deck DECK] [--post CMD]
      copies the run folder's deck and cells, puts the wires of FILE into
      dac12, runs ngspice with signoff's .spiceinit and then the post; with
      --deck, the run's header (corner, models and cells, up to its
      '.include cells.spice') takes DECK's lines after its title instead of
      the run's own bench, so that a full sweep needs no run of its own

A wire file is a table in the form of the tiler's wire reports: a '#' line,
a header 'net tap at to_next_ohm pin', and a row for every tap of every
shared wire in order along the wire. net is VREFH, VREFL or VOUT; at names
the leg at the tap (t1 up, b0 up, e) or, on VOUT, the joining unit (j);
to_next_ohm is the segment to the next tap ('-' on the last); pin is 'pin'
where the port joins the wire and '-' elsewhere. A rail's tap is the leg
switch's VREFH or VREFL pin, a bus tap the top of a thermometer leg's upper
unit or the VOUT end of the joining unit. A net absent from the file is not
wired.
"""

import argparse
import re
import sys
from pathlib import Path

from standin import find_spiceinit, run_copy

NETS = ("VREFH", "VREFL", "VOUT")
HEADER = ["net", "tap", "at", "to_next_ohm", "pin"]


class WireError(Exception):
    pass


def rail_order(msb):
    """Taps of a rail: the first half of the thermometer legs, the ladder
    shunts, the termination, then the rest of the legs."""
    legs = (1 << msb) - 1
    half = legs // 2
    return [f"t{k}" for k in range(1, half + 1)], [f"t{k}" for k in range(half + 1, legs + 1)]


def uniform(rails, bus, pins, msb=5, lsb=7):
    first, rest = rail_order(msb)
    rail = first + [f"b{i}" for i in range(lsb)] + ["e"] + rest
    out = [f"t{k}" for k in range(1, 1 << msb)] + ["j"]
    command = f"wires.py uniform --rails {rails:g} --bus {bus:g} --pins {pins}"
    lines = [f"# shared wires of dac12 {msb}+{lsb}, written by studies/shortform/{command}; equal segments", " ".join(HEADER)]
    for net, taps, ohm in (("VREFH", rail, rails), ("VREFL", rail, rails), ("VOUT", out, bus)):
        if ohm == 0:
            continue
        pin = 1 if pins == "end" else (len(taps) + 1) // 2
        segment = ohm / (len(taps) - 1)
        for i, at in enumerate(taps, 1):
            to_next = "-" if i == len(taps) else f"{segment:.12g}"
            lines.append(f"{net} {i} {at} {to_next} {'pin' if i == pin else '-'}")
    return "\n".join(lines) + "\n"


def read_wires(path):
    """{net: [(at, to_next_ohm or None, pin)]} in tap order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireError(f"cannot read the wire file {path}: {error}")
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0] != HEADER:
        raise WireError(f"{path}: the first row is not the header '{' '.join(HEADER)}'")
    wires = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise WireError(f"{path}: row {number} has {len(row)} fields, not 5: {' '.join(row)}")
        net, tap, at, to_next, pin = row
        if net not in NETS:
            raise WireError(f"{path}: row {number} names the net {net}, not one of {', '.join(NETS)}")
        taps = wires.setdefault(net, [])
        if tap != str(len(taps) + 1):
            raise WireError(f"{path}: row {number} is tap {tap} of {net}, where tap {len(taps) + 1} comes next")
        if pin not in ("pin", "-"):
            raise WireError(f"{path}: row {number}: pin is '{pin}', not 'pin' or '-'")
        if to_next == "-":
            ohm = None
        else:
            try:
                ohm = float(to_next)
            except ValueError:
                raise WireError(f"{path}: row {number}: '{to_next}' is not a resistance")
            if not (ohm >= 0 and ohm < float("inf")):
                raise WireError(f"{path}: row {number}: segment of {to_next} ohm")
        taps.append((at, ohm, pin == "pin"))
    for net, taps in wires.items():
        if any(ohm is None for _, ohm, _ in taps[:-1]) or taps[-1][1] is not None:
            raise WireError(f"{path}: {net} must give a segment at every tap but its last, and '-' there")
        if not any(pin for _, _, pin in taps):
            raise WireError(f"{path}: {net} has no pin tap")
        names = [at for at, _, _ in taps]
        if len(set(names)) != len(names):
            raise WireError(f"{path}: {net} names a leg at two taps")
    return wires


def tap_nodes(net, taps):
    """Node of each tap: taps joined by a zero segment share a node, and a
    node that holds a pin is the port itself."""
    group = [0]
    for _, ohm, _ in taps[:-1]:
        group.append(group[-1] + (1 if ohm > 0 else 0))
    pinned = {group[i] for i, (_, _, pin) in enumerate(taps) if pin}
    return [net if group[i] in pinned else f"w{net.lower()}_{group[i]}" for i in range(len(taps))]


def wire_subckt(cells, wires, source):
    """The cells with the wires put into dac12."""
    lines = cells.splitlines()
    start = next((i for i, l in enumerate(lines) if l.lower().startswith(".subckt dac12 ")), None)
    if start is None:
        raise WireError("no .subckt dac12 in the cells")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise WireError(".subckt dac12 has no .ends")
    nodes = {net: dict(zip([at for at, _, _ in taps], tap_nodes(net, taps))) for net, taps in wires.items()}
    used = {net: set() for net in wires}
    body = []
    for line in lines[start + 1 : end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        name = words[0].upper()
        switch = re.fullmatch(r"XS(T\d+|B\d+|E)", name)
        top = re.fullmatch(r"XU(T\d+)A(_\d+)?", name)
        join = re.fullmatch(r"XUJ(_\d+)?", name)
        if switch and words[-1].lower() == "leg_switch":
            at = switch.group(1).lower()
            for position, net in ((2, "VREFH"), (3, "VREFL")):
                if net in wires:
                    if words[position] != net or at not in nodes[net]:
                        raise WireError(f"{source}: {net} has no tap for the switch of {at}")
                    words[position] = nodes[net][at]
                    used[net].add(at)
        elif (top or join) and "VOUT" in words[1:3] and "VOUT" in wires:
            at = top.group(1).lower() if top else "j"
            if at not in nodes["VOUT"]:
                raise WireError(f"{source}: VOUT has no tap for {at}")
            words[words.index("VOUT", 1)] = nodes["VOUT"][at]
            used["VOUT"].add(at)
        body.append(" ".join(words))
    for net, taps in wires.items():
        missing = [at for at, _, _ in taps if at not in used[net]]
        if missing:
            raise WireError(f"{source}: {net} has taps at {', '.join(missing)}, which dac12 does not hold")
        body.append(f"* {net} wire from {source}")
        node = tap_nodes(net, taps)
        for i, (_, ohm, _) in enumerate(taps[:-1]):
            if ohm > 0:
                body.append(f"RW{net}_{i + 1} {node[i]} {node[i + 1]} {ohm!r}")
    return "\n".join(lines[: start + 1] + body + lines[end:]) + "\n"


def standin(args):
    run = args.run.resolve()
    try:
        spiceinit = find_spiceinit(run)
    except SystemExit as error:
        raise WireError(str(error))
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise WireError(f"{run / name} is missing")
    wire_file = args.wires.resolve()
    wires = read_wires(wire_file)
    cells = wire_subckt((run / "cells.spice").read_text(), wires, wire_file)
    deck = (run / "run.sp").read_text()
    if args.deck:
        lines = deck.splitlines()
        cut = next((i for i, l in enumerate(lines) if l.strip().lower() == ".include cells.spice"), None)
        if cut is None:
            raise WireError(f"{run / 'run.sp'} holds no '.include cells.spice' line")
        bench = args.deck.read_text().splitlines()[1:]
        deck = "\n".join(lines[: cut + 1] + [f"* bench {args.deck} after the header of {run / 'run.sp'}"] + bench) + "\n"
    # the supply deck's window command reads the same wires
    deck = re.sub(r"^(shell .* shortform window .*)$", lambda m: f"{m.group(1)} --wires {wire_file}", deck, flags=re.M)
    return run_copy(args.out.resolve(), spiceinit, deck, cells, args.post, {"WIRES": str(wire_file)}, name="wires")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("uniform", help="a wire file of equal segments")
    make.add_argument("--rails", type=float, required=True, help="each rail end to end, ohm (0: no rails)")
    make.add_argument("--bus", type=float, required=True, help="the bus end to end, ohm (0: no bus)")
    make.add_argument("--pins", choices=("end", "middle"), required=True)
    make.add_argument("--out", type=Path)
    put = sub.add_parser("standin", help="run a bench on the schematic with the wires")
    put.add_argument("run", type=Path, help="a signoff run folder holding run.sp and cells.spice")
    put.add_argument("out", type=Path, help="folder for the stand-in run")
    put.add_argument("--wires", type=Path, required=True)
    put.add_argument("--deck", type=Path, help="a bench deck to run after the run's header instead of its own")
    put.add_argument("--post", help="the post command, run in the project's root with SIGNOFF_DIR and WIRES set")
    args = parser.parse_args()
    try:
        if args.command == "uniform":
            text = uniform(args.rails, args.bus, args.pins)
            if args.out:
                args.out.write_text(text)
            else:
                sys.stdout.write(text)
            return 0
        return standin(args)
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
