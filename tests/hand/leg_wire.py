#!/usr/bin/env python3
"""The tiler's resistance of the leg's wire from its lower unit to the switch,
against Magic's "rc" extraction of the same layout."""

import re
import sys

TOLERANCE = 0.25
DOMINANT = 0.9
SINK_SIEMENS = 1e6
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


def solve(conductance, current):
    """Node voltages of a small nodal system, by Gaussian elimination."""
    size = len(current)
    matrix = [row[:] + [current[k]] for k, row in enumerate(conductance)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise CheckError("the extracted wire network is not connected to the switch")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for k in range(column, size + 1):
                    matrix[row][k] -= factor * matrix[column][k]
    voltage = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][k] * voltage[k] for k in range(row + 1, size))
        voltage[row] = (matrix[row][size] - known) / matrix[row][row]
    return voltage


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def extracted_figure(path, net=NET):
    """Resistance from the poly resistor's terminal on `net` along the wire, up to
    the first node where no single link carries DOMINANT of the current that 1 A
    from the terminal into the switch's transistors sends through it. Magic's
    mesh reduction leaves links from the wire to far corners of a plate, which
    carry almost nothing, so the wire is found by its current rather than by
    the number of links at a node."""
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as error:
        raise CheckError(f"cannot read the extracted netlist {path}: {error}")

    resistors = []
    sinks = set()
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
            if "res_high_po" in model:
                ends.extend(node for node in nodes[:2] if on_net(node, net))
            elif "fet" in model:
                sinks.update(node for node in nodes[:4] if on_net(node, net))
    if not resistors:
        raise CheckError(f"{path} holds no wire resistor; was it extracted with \"rc\"?")
    if len(ends) != 1:
        raise CheckError(f"{path} has {len(ends)} resistor terminals on {net}, not one")
    if not sinks:
        raise CheckError(f"{path} has no transistor terminal on {net}")

    # 1 A from the terminal, every transistor terminal on the net at 0 V
    wire = [r for r in resistors if on_net(r[0], net) and on_net(r[1], net)]
    nodes = sorted({n for a, b, _ in wire for n in (a, b)} | sinks | {ends[0]})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = [[0.0] * len(nodes) for _ in nodes]
    for a, b, ohm in wire:
        g = 1.0 / max(ohm, 1e-12)
        i, j = index[a], index[b]
        conductance[i][i] += g
        conductance[j][j] += g
        conductance[i][j] -= g
        conductance[j][i] -= g
    for node in sinks:
        conductance[index[node]][index[node]] += SINK_SIEMENS
    current = [0.0] * len(nodes)
    current[index[ends[0]]] = 1.0
    voltage = solve(conductance, current)

    # follow the link that carries nearly all of each node's current
    node, total, seen = ends[0], 0.0, {ends[0]}
    while node not in sinks:
        flows = []
        for a, b, ohm in wire:
            if node in (a, b):
                other = b if a == node else a
                flows.append(((voltage[index[node]] - voltage[index[other]]) / max(ohm, 1e-12), other, ohm))
        leaving = sum(flow for flow, _, _ in flows if flow > 0)
        if not flows or leaving <= 0:
            break
        flow, other, ohm = max(flows)
        if flow < DOMINANT * leaving or other in seen:
            break
        total += ohm
        seen.add(other)
        node = other
    if node == ends[0]:
        raise CheckError(f"no wire resistor carries the current from the resistor terminal {ends[0]}")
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
