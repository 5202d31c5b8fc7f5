#!/usr/bin/env python3
# Strap and TOP wire resistance of the leg cell from Magic's full resistance extraction, three tech variants
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import magic_rc

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic"
RESISTOR = "sky130_fd_pr__res_high_po"
LI1 = (r"^(\s*resist \(allli\)/locali\s+)\d+[ \t]*$", r"\g<1>1")
POLY_CONTACT = (r"^(\s*contact pc,xpc\s+)\d+[ \t]*$", r"\g<1>1")
VARIANTS = {"kit": [], "li1": [LI1], "li1_pc": [LI1, POLY_CONTACT]}


def fail(message):
    sys.exit(f"strap_extraction: {message}")


# tech copy and magicrc
def prepare(folder, edits):
    folder.mkdir(parents=True, exist_ok=True)
    if not edits:
        return KIT / "sky130A.magicrc"
    tech = (KIT / "sky130A.tech").read_text()
    for pattern, replacement in edits:
        tech, count = re.subn(pattern, replacement, tech, flags=re.M)
        if count == 0:
            fail(f"no line matches {pattern} in {KIT / 'sky130A.tech'}")
    (folder / "sky130A.tech").write_text(tech)
    rc, count = re.subn(r"^tech load .*$", f"tech load {folder / 'sky130A.tech'}",
                        (KIT / "sky130A.magicrc").read_text(), flags=re.M)
    if count != 1:
        fail("no 'tech load' line in the kit magicrc")
    (folder / "sky130A.magicrc").write_text(rc)
    return folder / "sky130A.magicrc"


# extraction
def extract(folder, rcfile):
    netlist = folder / "leg.rc.spice"
    netlist.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(magic_rc.script("../leg.gds", "leg"))
    with open(folder / "magic.log", "w") as log:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                             cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                             timeout=1800)
    if run.returncode != 0:
        fail(f"magic exited with {run.returncode}, see {folder / 'magic.log'}")
    if not netlist.is_file():
        fail(f"magic wrote no {netlist}, see {folder / 'magic.log'}")
    return netlist


# netlist reading
def net_of(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def read_netlist(path):
    resistors, devices, ports = {}, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("R"):
            a, b, value = words[1], words[2], float(words[3])
            if net_of(a) != net_of(b):
                fail(f"resistor across nets in {path}: {line}")
            resistors.setdefault(net_of(a), []).append((a, b, value))
        elif words[0].startswith("X"):
            model = max(i for i, word in enumerate(words) if "=" not in word)
            devices.append((words[0], words[model], words[1:model]))
    return resistors, devices, ports


def effective(edges, a, b):
    if a == b:
        return 0.0
    nodes = sorted({node for edge in edges for node in edge[:2]})
    if a not in nodes or b not in nodes:
        fail(f"{a} or {b} has no resistor")
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for x, y, value in edges:
        i, j = index[x], index[y]
        laplacian[i, i] += 1 / value
        laplacian[j, j] += 1 / value
        laplacian[i, j] -= 1 / value
        laplacian[j, i] -= 1 / value
    current = np.zeros(len(nodes))
    current[index[a]], current[index[b]] = 1.0, -1.0
    voltage = np.linalg.pinv(laplacian) @ current
    if not np.allclose(laplacian @ voltage, current, atol=1e-9):
        fail(f"{a} and {b} are not connected")
    return voltage[index[a]] - voltage[index[b]]


# straps in chain order from TOP
def straps(path):
    resistors, devices, ports = read_netlist(path)
    touches = {}
    for name, model, nodes in devices:
        for node in nodes[:2] if RESISTOR in model else nodes:
            touches.setdefault(net_of(node), []).append((name, node, RESISTOR in model))
    strap_nets = {net for net, hits in touches.items()
                  if len(hits) == 2 and all(hit[2] for hit in hits) and net not in ports}
    if not strap_nets:
        fail(f"no strap net in {path}")

    chain, net, seen = [], "TOP", set()
    while True:
        step = [hit for hit in touches.get(net, []) if hit[2] and hit[0] not in seen]
        if not step:
            break
        name = step[0][0]
        seen.add(name)
        terminals = next(nodes[:2] for device, _, nodes in devices if device == name)
        net = net_of(next(node for node in terminals if net_of(node) != net))
        if net in strap_nets:
            chain.append(net)
    if sorted(chain) != sorted(strap_nets):
        fail(f"straps {sorted(strap_nets)} do not form one chain from TOP in {path}")

    values = {}
    for net in chain:
        ends = [hit[1] for hit in touches[net]]
        values[net] = effective(resistors.get(net, []), *ends)
    top = next(hit[1] for hit in touches["TOP"] if hit[2])
    values["TOP"] = effective(resistors.get("TOP", []), "TOP", top)
    return chain, values


# upper or lower from the node position in the .ext file
def sides(ext, chain):
    heights = {}
    for line in ext.read_text().splitlines():
        words = line.split()
        if words and words[0] == "node":
            heights[words[1].strip('"').rstrip("#")] = int(words[5])
    middle = np.mean([heights[net] for net in chain])
    return {net: "upper" if heights[net] > middle else "lower" for net in chain}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=Path("build/layout/leg.gds"))
    parser.add_argument("--out", type=Path, default=Path("build/studies/review/strap"))
    options = parser.parse_args()
    out = options.out.resolve()
    wires_path = options.gds.with_suffix(".wires")
    for path in (options.gds, wires_path):
        if not path.is_file():
            fail(f"{path} is missing, run make layout")

    # The tiler may rewrite the leg at any time, so every variant reads one copy.
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(options.gds, out / "leg.gds")
    shutil.copyfile(wires_path, out / "leg.wires")

    # tiler figures
    wires = []
    for line in (out / "leg.wires").read_text().splitlines():
        words = line.rsplit(None, 1)
        if line.startswith("#") or len(words) != 2 or words[1] == "ohm":
            continue
        wires.append((words[0], float(words[1])))
    tiler_top = dict(wires).get("top", float("nan"))
    tiler_straps = [wire for wire in wires if wire[0] not in ("top", "switch")]

    # extraction per variant
    results, chain = {}, None
    for variant, edits in VARIANTS.items():
        folder = out / variant
        netlist = extract(folder, prepare(folder, edits))
        found, results[variant] = straps(netlist)
        if chain is not None and found != chain:
            fail(f"strap nets of {variant} differ from kit: {found}")
        chain = found
    if len(chain) != 5:
        fail(f"expected 5 straps, found {len(chain)}: {chain}")
    if len(tiler_straps) != len(chain):
        fail(f"{len(tiler_straps)} strap rows in leg.wires against {len(chain)} straps")
    side = sides(out / "kit" / "leg.ext", chain)

    # table
    print(f"{'strap':14s} {'side':6s} {'kit':>8s} {'li1':>8s} {'li1_pc':>8s} {'tiler':>8s}  tiler row")
    for net, (row, ohm) in zip(chain, tiler_straps):
        print(f"{net:14s} {side[net]:6s} " + " ".join(f"{results[v][net]:8.3f}" for v in VARIANTS)
              + f" {ohm:8.3f}  {row}")
    print(f"{'leg sum':14s} {'':6s} " + " ".join(f"{sum(results[v][n] for n in chain):8.3f}" for v in VARIANTS)
          + f" {sum(ohm for _, ohm in tiler_straps):8.3f}")
    print(f"{'TOP wire':14s} {'':6s} " + " ".join(f"{results[v]['TOP']:8.3f}" for v in VARIANTS)
          + f" {tiler_top:8.3f}  top")


if __name__ == "__main__":
    main()
