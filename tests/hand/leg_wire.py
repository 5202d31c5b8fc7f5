#!/usr/bin/env python3
"""The tiler's resistance of the leg's wire from its lower unit to the switch,
against Magic's "rc" extraction of the same layout."""

import re
import sys

TOLERANCE = 0.25
LEAK = 0.01
WIRE = "switch"
NET = "out"


class CheckError(Exception):
    pass


def tiler_figure(path, wire=WIRE):
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the tiler's wire report {path}: {error}")
    for line in lines:
        words = line.split()
        if len(words) >= 2 and " ".join(words[:-1]) == wire:
            try:
                value = float(words[-1])
            except ValueError:
                raise CheckError(f"unreadable figure in {path}: {line.strip()}")
            if not value > 0:
                raise CheckError(f"wire {wire} in {path} is {value} ohm")
            return value
    raise CheckError(f"{path} reports no wire named {wire}")


def cards(text):
    """SPICE cards with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def value(word, card):
    match = re.fullmatch(r"([0-9.eE+-]+)", word)
    if not match:
        raise CheckError(f"unreadable resistance in: {card}")
    try:
        return float(word)
    except ValueError:
        raise CheckError(f"unreadable resistance in: {card}")


def significant(links):
    """Links that carry at least LEAK of a node's conductance. Magic's mesh reduction
    leaves kilohm resistors from a wire's nodes to far corners of a plate, which
    carry nothing and would otherwise end the chain at its first node."""
    total = sum(1 / max(r[2], 1e-12) for _, r in links)
    return [(k, r) for k, r in links if 1 / max(r[2], 1e-12) >= LEAK * total]


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def extracted_figure(path, net=NET):
    """Resistance from the poly resistor's terminal on `net` along the unbranched
    chain of wire resistors, up to the first node where the wire branches."""
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as error:
        raise CheckError(f"cannot read the extracted netlist {path}: {error}")

    resistors = []
    terminals = {}
    ends = []
    for card in cards(text):
        words = card.split()
        name = words[0].upper()
        if name.startswith("R"):
            if len(words) < 4:
                raise CheckError(f"short resistor card: {card}")
            resistors.append((words[1], words[2], value(words[3], card)))
        elif name.startswith("X"):
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1] if nodes else ""
            for node in nodes[:-1]:
                terminals[node] = terminals.get(node, 0) + 1
            if "res_high_po" in model:
                ends.extend(node for node in nodes[:2] if on_net(node, net))
    if not resistors:
        raise CheckError(f"{path} holds no wire resistor; was it extracted with \"rc\"?")
    if len(ends) != 1:
        raise CheckError(f"{path} has {len(ends)} resistor terminals on {net}, not one")

    node, total, used = ends[0], 0.0, set()
    while True:
        links = significant([(k, r) for k, r in enumerate(resistors) if node in r[:2]])
        fresh = [(k, r) for k, r in links if k not in used]
        degree = len(links) + terminals.get(node, 0)
        if len(fresh) != 1 or degree != 2:
            break
        links = fresh
        k, (a, b, ohm) = links[0]
        used.add(k)
        total += ohm
        node = b if a == node else a
    if not used:
        raise CheckError(f"no wire resistor leaves the resistor terminal {ends[0]}")
    return total, ends[0], node


def main(argv):
    if len(argv) != 3:
        print("usage: leg_wire.py WIRE_REPORT EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        tiler = tiler_figure(argv[1])
        magic, start, end = extracted_figure(argv[2])
    except CheckError as error:
        print(f"leg wire: FAIL, {error}")
        return 1
    ratio = tiler / magic
    verdict = "pass" if abs(ratio - 1) <= TOLERANCE else "FAIL"
    print(f"leg wire: {verdict}, tiler {tiler:.3f} ohm, Magic rc {magic:.3f} ohm from {start} to {end}, ratio {ratio:.3f}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
