#!/usr/bin/env python3
# End-column diffusion resistance of the leg switch in Magic's full extraction, and its share of the switch resistance
import argparse
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import magic_rc

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
RCFILE = PDK / "libs.tech/magic/sky130A.magicrc"
MODELS = PDK / "libs.tech/combined"
DELRUNG = Path("target/release/delrung")
BENCH = Path("benches/switch.sp")
LIMITS = Path("signoff/dac12.limits.toml")
SIGNOFF_DECK = "build/signoff/dac12.sim.switch/spec/switch/{corner}/run.sp"
CORNERS = ("tt", "ss_hot")
REFERENCES = ("VREFL", "VREFH")
LIMIT = 2.0


def fail(message):
    sys.exit(f"end_column: {message}")


def run(command, folder, log):
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=1800, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} did not run in {folder}: {error}")
    if done.returncode != 0:
        fail(f"{command[0]} exited with {done.returncode}, see {log}")
    return log.read_text()


# layout and extraction
def draw(design, folder):
    if not DELRUNG.is_file():
        fail(f"{DELRUNG} is missing, build it with cargo build --release")
    folder.mkdir(parents=True, exist_ok=True)
    run([str(DELRUNG), "tile", "--design", str(design), "--out", str(folder)], Path.cwd(), folder / "tile.log")
    gds = folder / "leg_switch.gds"
    if not gds.is_file():
        fail(f"delrung tile wrote no {gds}")
    return gds


def extract(gds, folder):
    if not RCFILE.is_file():
        fail(f"no Magic start-up file at {RCFILE}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leg_switch.gds").write_bytes(gds.read_bytes())
    netlist = folder / "leg_switch.rc.spice"
    netlist.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(magic_rc.script("leg_switch.gds", "leg_switch"))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), "extract.tcl"], folder, folder / "magic.log")
    for path in (netlist, folder / "leg_switch.ext", folder / "leg_switch.res.ext"):
        if not path.is_file():
            fail(f"magic wrote no {path}, see {folder / 'magic.log'}")
    return netlist


# netlist
def net_of(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def read_netlist(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, resistors, devices = [], [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "leg_switch":
            ports = words[2:]
        elif words[0][0] in "Rr":
            try:
                resistors.append((words[0], words[1], words[2], float(words[3])))
            except (IndexError, ValueError):
                fail(f"cannot read resistor in {path}: {line}")
        elif words[0][0] in "Xx":
            model = max(i for i, word in enumerate(words) if "=" not in word)
            values = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
            devices.append({"name": words[0], "model": words[model], "pins": words[1:model],
                            "w": float(values.get("w", "nan"))})
    if not ports:
        fail(f"no .subckt leg_switch line in {path}")
    return lines, ports, resistors, devices


def port_node(net, ports, nodes):
    if net in nodes:
        return net
    found = [port for port in ports if net_of(port) == net]
    if len(found) != 1:
        fail(f"no port node for net {net} among {ports}")
    return found[0]


# nodal solve
class Network:
    def __init__(self, edges, port):
        self.nodes = sorted({node for edge in edges for node in edge[1:3]} | {port})
        self.index = {node: i for i, node in enumerate(self.nodes)}
        size = len(self.nodes)
        laplacian = np.zeros((size, size))
        for _, a, b, value in edges:
            i, j = self.index[a], self.index[b]
            laplacian[i, i] += 1 / value
            laplacian[j, j] += 1 / value
            laplacian[i, j] -= 1 / value
            laplacian[j, i] -= 1 / value
        self.keep = [i for i in range(size) if i != self.index[port]]
        reduced = laplacian[np.ix_(self.keep, self.keep)]
        if size > 1 and np.linalg.matrix_rank(reduced) < size - 1:
            fail(f"net {net_of(port)} is not one connected resistor network")
        self.inverse = np.linalg.inv(reduced) if size > 1 else np.zeros((0, 0))
        self.row = {self.nodes[i]: k for k, i in enumerate(self.keep)}

    def resistance(self, node):
        if node not in self.index:
            fail(f"node {node} has no resistor")
        return 0.0 if node not in self.row else float(self.inverse[self.row[node], self.row[node]])


# positions from the resistance extraction
def positions(res_ext):
    found = {}
    for line in res_ext.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0] == "rnode":
            found[words[1].strip('"')] = (int(words[4]), int(words[5]))
    return found


def device_rows(ext):
    # Lower-left gate corner and width of every MOS, in the units of the rnode positions.
    rows = []
    for line in ext.read_text().splitlines():
        words = line.split()
        if len(words) > 6 and words[0] == "device" and words[1] == "msubckt":
            width = next(int(word[2:]) for word in words if word.startswith("w="))
            rows.append((words[2], int(words[3]), int(words[4]), width))
    return rows


# switch terminals
def terminals(netlist, folder):
    lines, ports, resistors, devices = read_netlist(netlist)
    by_net = {}
    for edge in resistors:
        if net_of(edge[1]) != net_of(edge[2]):
            fail(f"resistor {edge[0]} joins two nets")
        by_net.setdefault(net_of(edge[1]), []).append(edge)
    where = positions(folder / "leg_switch.res.ext")
    gates = device_rows(folder / "leg_switch.ext")

    found, networks = [], {}
    for device in devices:
        if "fet" not in device["model"]:
            continue
        drain, gate, source = device["pins"][:3]
        nets = {net_of(drain), net_of(source)}
        reference = next((net for net in REFERENCES if nets == {"OUT", net}), None)
        if reference is None:
            continue
        for role, node in (("drain", drain), ("source", source)):
            net = net_of(node)
            if net not in networks:
                nodes = {n for edge in by_net.get(net, []) for n in edge[1:3]}
                port = port_node(net, ports, nodes)
                networks[net] = (port, Network(by_net.get(net, []), port))
            port, network = networks[net]
            found.append({"device": device["name"], "model": device["model"], "w": device["w"],
                          "gate": net_of(gate), "role": role, "node": node, "net": net, "port": port,
                          "switch": reference, "ohm": network.resistance(node),
                          "at": where.get(node)})
    if not any(t["switch"] == "VREFL" and "nfet" in t["model"] for t in found):
        fail(f"no nfet of the VREFL gate in {netlist}")

    # diffusion rows and end columns
    # A row holds every switch MOS of one model whose gate sits at the same height, so
    # a column shared with the other gate's device is not an end.
    if all(t["at"] for t in found):
        for t in found:
            pair = [u["at"] for u in found if u["device"] == t["device"]]
            left = min(x for x, _ in pair)
            match = [g for g in gates if g[0] == t["model"] and g[1] == left and g[2] <= t["at"][1] <= g[2] + g[3]]
            if len(match) != 1:
                fail(f"cannot place {t['device']} among the .ext devices")
            t["row"] = (t["model"], match[0][2])
        for t in found:
            xs = [u["at"][0] for u in found if u["row"] == t["row"]]
            t["column"] = "end" if t["at"][0] in (min(xs), max(xs)) else "middle"
    else:
        for t in found:
            t["row"] = (t["model"], t["gate"])
        for t in found:
            largest = sorted((u["ohm"] for u in found if u["row"] == t["row"]), reverse=True)[:2]
            t["column"] = "suspected" if t["ohm"] in largest else "middle"

    # median of the identical middle fingers
    for t in found:
        group = [u["ohm"] for u in found if (u["model"], u["gate"], u["w"]) == (t["model"], t["gate"], t["w"])
                 and u["column"] == "middle"]
        t["median"] = statistics.median(group) if len(group) >= 2 else None
        t["faulty"] = t["column"] != "middle" and t["median"] is not None and t["ohm"] > LIMIT * t["median"]
    return lines, by_net, found, where


# correction
def isolating_node(edges, port, node):
    # The node nearest the port that cuts `node` off from the port and from every other device terminal.
    links = {}
    for _, a, b, _ in edges:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    others = {n for n in links if re.search(r"\.t\d+$", n) and n != node} | {port}
    best = None
    for cut in links:
        if cut in (node, port):
            continue
        seen, stack = {node}, [node]
        while stack:
            for neighbour in links[stack.pop()] - seen - {cut}:
                seen.add(neighbour)
                stack.append(neighbour)
        if not seen & others and (best is None or len(seen) > len(best[1])):
            best = (cut, seen)
    return best


def correct(by_net, found, where):
    edges = {net: list(items) for net, items in by_net.items()}
    notes = []
    for t in [t for t in found if t["faulty"]]:
        net, port, target = t["net"], t["port"], t["median"]
        isolated = isolating_node(edges[net], port, t["node"])
        if isolated:
            cut, private = isolated
            inner = [e for e in edges[net] if e[1] in private or e[2] in private]
            shared = Network([e for e in edges[net] if e not in inner], port).resistance(cut)
            own = Network(inner, cut).resistance(t["node"])
            if target > shared:
                scale = (target - shared) / own
                edges[net] = [e for e in edges[net] if e not in inner] + [(r, a, b, v * scale) for r, a, b, v in inner]
                notes.append(f"{t['node']}: {len(inner)} resistors beyond {cut} scaled by {scale:.4f}")
                continue

        # Hang the terminal from the nearest node whose own resistance leaves room for the median.
        rest = [e for e in edges[net] if t["node"] not in e[1:3]]
        network = Network(rest, port)
        removed = len(edges[net]) - len(rest)
        candidates = [(n, network.resistance(n)) for n in network.nodes if n != t["node"] and n in where]
        candidates = [(n, ohm) for n, ohm in candidates if ohm < target]
        if not candidates or t["at"] is None:
            fail(f"no node can carry {t['node']} at {target:.3f} ohm")
        anchor, ohm = min(candidates, key=lambda c: np.hypot(where[c[0]][0] - t["at"][0], where[c[0]][1] - t["at"][1]))
        edges[net] = rest + [(f"Rend{len(notes)}", t["node"], anchor, target - ohm)]
        notes.append(f"{t['node']}: no node isolates its own resistors, its {removed} resistors removed and "
                     f"the terminal hung from {anchor} at {where[anchor]} ({ohm:.3f} ohm) through {target - ohm:.3f} ohm")
    return edges, notes


def write_netlist(lines, edges, path):
    body = [line for line in lines if not (line.split() and line.split()[0][0] in "Rr")]
    end = max(i for i, line in enumerate(body) if line.split()[:1] == [".ends"])
    added = [f"{r} {a} {b} {v:.9g}" for net in sorted(edges) for r, a, b, v in edges[net]]
    path.write_text("\n".join(body[:end] + added + body[end:]) + "\n")


# corner header
def header(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        fail(f"no corner {name} in {LIMITS}")
    corner = corners[name]
    deck = Path(SIGNOFF_DECK.format(corner=name))
    if deck.is_file():
        text = "\n".join(deck.read_text().splitlines()[1:22]) + "\n"
        source = str(deck)
    else:
        process = corner["process"]
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        word = {"nom": "typical", "high": "high", "low": "low"}
        rescap = f"res_{word[res]}__cap_{word[cap]}"
        files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice"]
        files += [f"continuous/models_{kind}.spice"
                  for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                  f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
        text = "".join(f".param {p}=0\n" for p in ("MC_MM_SWITCH", "MC_PR_SWITCH"))
        text += "".join(f".param {p}=1\n" for p in ("corner_factor", "process_mc_factor", "mismatch_factor"))
        for file in files:
            if not (MODELS / file).is_file():
                fail(f"no model file {MODELS / file}")
            text += f".include {MODELS / file}\n"
        text += f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
        source = "limits"
    if "libs.tech/ngspice" in text or "libs.tech/combined/" not in text:
        fail(f"header of {name} from {source} is not the combined model set")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if [float(v) for v in temps] != [corner["temp"]] or [float(v) for v in vdds] != [corner["vdd"]]:
        fail(f"header of {name} from {source} does not hold .temp {corner['temp']} and vdd {corner['vdd']}")
    return text, source


# switch bench
def simulate(cells, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = header(corner)
    title, *body = BENCH.read_text().splitlines()
    deck = f"{title}\n{text}.include {cells.resolve()}\n" + "\n".join(body) + "\n"
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    output = run(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
    if "Compatibility modes selected: hs a" not in output:
        fail(f"ngspice in {folder} did not take the HSPICE mode")
    trouble = next((line for line in output.splitlines() if "error" in line.lower()), None)
    if trouble:
        fail(f"ngspice in {folder}: {trouble.strip()}")
    values = dict(re.findall(r"^(r_high_ohm|r_low_ohm) = (\S+)", output, re.M))
    if len(values) != 2:
        fail(f"ngspice printed no r_high_ohm and r_low_ohm, see {folder / 'run.log'}")
    return float(values["r_high_ohm"]), float(values["r_low_ohm"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", type=Path, default=Path("design/dac12.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/studies/review/end_column"))
    options = parser.parse_args()
    for path in (options.design, BENCH, LIMITS):
        if not path.is_file():
            fail(f"{path} is missing, run from the repository root")
    out = options.out.resolve()

    gds = draw(options.design, out / "layout")
    netlist = extract(gds, out / "extract")
    lines, by_net, found, where = terminals(netlist, out / "extract")

    # terminal table
    print(f"{'switch':6s} {'device':7s} {'model':24s} {'w um':>5s} {'gate':10s} {'terminal':8s} {'node':10s} {'port':6s} "
          f"{'ohm':>8s} {'x':>5s} {'column':9s} {'median':>7s}")
    for t in sorted(found, key=lambda t: (t["switch"], t["model"], t["at"] or (0, 0))):
        median = f"{t['median']:7.3f}" if t["median"] is not None else f"{'-':>7s}"
        x = f"{t['at'][0]:5d}" if t["at"] else f"{'-':>5s}"
        print(f"{t['switch']:6s} {t['device']:7s} {t['model']:24s} {t['w']:5.2f} {t['gate']:10s} {t['role']:8s} {t['node']:10s} "
              f"{t['port']:6s} {t['ohm']:8.3f} {x} {t['column']:9s} {median}" + ("  over limit" if t["faulty"] else ""))
    print(f"over limit: end column above {LIMIT:g} times the median middle column of the same fingers")

    # corrected copy
    edges, notes = correct(by_net, found, where)
    fixed = out / "extract" / "leg_switch.fixed.spice"
    write_netlist(lines, edges, fixed)
    print()
    for note in notes or ["no terminal over the limit, the corrected copy equals the extraction"]:
        print(note)
    for t in [t for t in found if t["faulty"]]:
        check = Network(edges[t["net"]], t["port"]).resistance(t["node"])
        print(f"{t['node']}: {t['ohm']:.3f} ohm extracted, {check:.3f} ohm in the corrected copy")

    # switch resistance per corner
    print()
    for corner in CORNERS:
        print(f"header {corner}: {header(corner)[1]}")
    print(f"{'corner':7s} {'state':6s} {'extracted':>10s} {'corrected':>10s} {'share':>8s}")
    for corner in CORNERS:
        extracted = simulate(netlist, corner, out / "spice" / corner / "extracted")
        corrected = simulate(fixed, corner, out / "spice" / corner / "corrected")
        for state, before, after in zip(("r_high", "r_low"), extracted, corrected):
            print(f"{corner:7s} {state:6s} {before:10.3f} {after:10.3f} {before - after:8.3f}")


if __name__ == "__main__":
    main()
