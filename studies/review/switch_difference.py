#!/usr/bin/env python3
# 4+8 ladder with unequal high and low switch resistance, exact solve and superposition
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path("build/studies/review").resolve()
HERE.mkdir(parents=True, exist_ok=True)
M, N = 4, 8
CODES = 1 << (M + N)
LEGS = (1 << M) - 1
UNIT = 280e3
VREFH, VREFL = 1.8, 0.0
RLOW = 200.0
RHIGH = 300.0


# network
# Every branch that ends in a switch is two units in series, so it gets a middle
# node and a switch node. Ladder node a0 carries the LSB and the termination.
def build():
    nodes = ["out"] + [f"a{k}" for k in range(N)]
    branches = []

    def switched(name, top, always_low=False):
        mid, sw = f"{name}m", f"{name}s"
        nodes.extend([mid, sw])
        branches.append((top, mid, sw, name, always_low))

    for leg in range(LEGS):
        switched(f"t{leg}", "out")
    for bit in range(N):
        switched(f"b{bit}", f"a{bit}")
    switched("term", "a0", always_low=True)

    rungs = [("out", f"a{N - 1}")] + [(f"a{k}", f"a{k - 1}") for k in range(N - 1, 0, -1)]
    return nodes, branches, rungs


NODES, BRANCHES, RUNGS = build()
INDEX = {name: i for i, name in enumerate(NODES)}


def leg_states(code):
    # thermometer legs from the top M bits, ladder bits from the low N bits
    upper = code >> N
    states = {f"t{leg}": leg < upper for leg in range(LEGS)}
    for bit in range(N):
        states[f"b{bit}"] = bool((code >> bit) & 1)
    states["term"] = False
    return states


def conductance(states, r_low, r_high):
    size = len(NODES)
    G = np.zeros((size, size))
    rhs = np.zeros(size)

    def stamp(a, b, g):
        i, j = INDEX[a], INDEX[b]
        G[i, i] += g
        G[j, j] += g
        G[i, j] -= g
        G[j, i] -= g

    for a, b in RUNGS:
        stamp(a, b, 1 / UNIT)
    for top, mid, sw, name, _ in BRANCHES:
        stamp(top, mid, 1 / UNIT)
        stamp(mid, sw, 1 / UNIT)
        high = states[name]
        g = 1 / (r_high if high else r_low)
        G[INDEX[sw], INDEX[sw]] += g
        rhs[INDEX[sw]] += g * (VREFH if high else VREFL)
    return G, rhs


def full_solve(code, r_low=RLOW, r_high=RHIGH):
    G, rhs = conductance(leg_states(code), r_low, r_high)
    return np.linalg.solve(G, rhs)


# exact per-code solve
# Each switched branch collapses to a Thevenin source (2R plus its own state's
# switch resistance), which leaves the output and the N ladder nodes. The matrix
# is tridiagonal, so one code costs O(N).
def thevenin_curve(r_low=RLOW, r_high=RHIGH, codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    g_unit = 1 / UNIT
    g_high, g_low = 1 / (2 * UNIT + r_high), 1 / (2 * UNIT + r_low)
    size = N + 1
    G = np.zeros((len(codes), size, size))
    rhs = np.zeros((len(codes), size))

    upper = codes >> N
    G[:, 0, 0] += upper * g_high + (LEGS - upper) * g_low
    rhs[:, 0] += upper * g_high * VREFH + (LEGS - upper) * g_low * VREFL

    # ladder node for bit k sits at row N - k, row 1 is the MSB of the ladder
    for bit in range(N):
        row = N - bit
        on = (codes >> bit) & 1
        G[:, row, row] += np.where(on, g_high, g_low)
        rhs[:, row] += np.where(on, g_high * VREFH, g_low * VREFL)
    G[:, N, N] += g_low
    rhs[:, N] += g_low * VREFL
    for row in range(N):
        G[:, row, row] += g_unit
        G[:, row + 1, row + 1] += g_unit
        G[:, row, row + 1] -= g_unit
        G[:, row + 1, row] -= g_unit
    return np.linalg.solve(G, rhs[..., None])[:, 0, 0]


# single-matrix superposition
# Factor once with every switch at r_low and add each branch's transfer
# coefficient to VREFH. This is linear in the code by construction.
def single_matrix_curve(r_low=RLOW):
    G, _ = conductance(leg_states(0), r_low, r_low)
    inverse = np.linalg.inv(G)
    out = INDEX["out"]
    weight = {}
    for _, _, sw, name, always_low in BRANCHES:
        if not always_low:
            weight[name] = inverse[out, INDEX[sw]] / r_low
    curve = np.full(CODES, VREFL, dtype=float)
    for code in range(CODES):
        states = leg_states(code)
        curve[code] += sum(weight[n] for n, on in states.items() if on) * (VREFH - VREFL)
    return curve


# short bench
# Operating points of code 0 and of each single leg or bit driven high, each with
# that branch at its real high-state resistance, added up for every code.
def single_leg_curve(r_low=RLOW, r_high=RHIGH):
    base = thevenin_curve(r_low, r_high, [0])[0]
    curve = np.full(CODES, base)
    # The thermometer legs carry no deviations here, so code 1 << N stands for
    # every single leg.
    leg_alone = thevenin_curve(r_low, r_high, [1 << N])[0] - base
    bits_alone = thevenin_curve(r_low, r_high, [1 << bit for bit in range(N)]) - base
    codes = np.arange(CODES)
    curve += (codes >> N) * leg_alone
    for bit in range(N):
        curve += ((codes >> bit) & 1) * bits_alone[bit]
    return curve


def endpoint_inl(curve):
    lsb = (curve[-1] - curve[0]) / (CODES - 1)
    line = curve[0] + lsb * np.arange(CODES)
    inl = (curve - line) / lsb
    dnl = np.diff(curve) / lsb - 1
    return inl, dnl


def ideal_lsb():
    return (VREFH - VREFL) / CODES


# ngspice check
def write_deck(code, path, r_low=RLOW, r_high=RHIGH):
    states = leg_states(code)
    lines = [f"* 4+8 ladder, resistor-only, code {code:#05x}",
             f"vrefh vrefh 0 {VREFH}",
             f"vrefl vrefl 0 {VREFL}"]
    for count, (a, b) in enumerate(RUNGS):
        lines.append(f"rrung{count} {a} {b} {UNIT:.12g}")
    for top, mid, sw, name, _ in BRANCHES:
        high = states[name]
        lines.append(f"r{name}u1 {top} {mid} {UNIT:.12g}")
        lines.append(f"r{name}u2 {mid} {sw} {UNIT:.12g}")
        rail = "vrefh" if high else "vrefl"
        lines.append(f"r{name}sw {sw} {rail} {r_high if high else r_low:.12g}")
    lines += [".control", "op", "set numdgt=15", "print v(out)", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def ngspice_out(code):
    deck = HERE / "decks" / f"ladder_{code:03x}.spice"
    deck.parent.mkdir(exist_ok=True)
    write_deck(code, deck)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=HERE, capture_output=True, text=True, check=True)
    for line in run.stdout.splitlines():
        if line.strip().startswith("v(out)"):
            return float(line.split("=")[1])
    raise RuntimeError(run.stdout + run.stderr)


def max_fixed_error(curve, reference):
    # raw difference in ideal LSB, and difference of endpoint INL in endpoint LSB
    raw = np.max(np.abs(curve - reference)) / ideal_lsb()
    corrected = np.max(np.abs(endpoint_inl(curve)[0] - endpoint_inl(reference)[0]))
    return raw, corrected


def main():
    true = thevenin_curve()

    # exact solves against each other and against ngspice
    check = [0x000, 0x001, 0x0FF, 0x100, 0x7AB, 0x7FF, 0x800, 0xA5A, 0xFFF]
    full = np.array([full_solve(code)[INDEX["out"]] for code in check])
    spice = np.array([ngspice_out(code) for code in check])
    print("code   ngspice v(out)      full nodal          thevenin            rel(ng,thev)")
    for code, s, f, t in zip(check, spice, full, true[check]):
        rel = abs(s - t) / max(abs(t), 1e-30) if t != 0 else abs(s - t)
        print(f"{code:#05x}  {s:.15g}  {f:.15g}  {t:.15g}  {rel:.2e}")
    full_all = np.array([full_solve(code)[INDEX["out"]] for code in range(0, CODES, 7)])
    print(f"thevenin vs full nodal, every 7th code: max rel {np.max(np.abs(full_all - true[::7]) / np.maximum(np.abs(full_all), 1e-30)):.2e}")

    # linearity of the true curve
    inl, dnl = endpoint_inl(true)
    print(f"true curve: INL {inl.min():+.4f} .. {inl.max():+.4f} LSB at {np.argmin(inl):#05x}/{np.argmax(inl):#05x}, "
          f"DNL {dnl.min():+.4f} .. {dnl.max():+.4f} LSB")

    # the same network with equal switches, to separate the bow from the r_low ratio error
    equal = thevenin_curve(RLOW, RLOW)
    inl_eq, dnl_eq = endpoint_inl(equal)
    print(f"equal switches ({RLOW:.0f} ohm): INL {inl_eq.min():+.4f} .. {inl_eq.max():+.4f}, DNL {dnl_eq.min():+.4f} .. {dnl_eq.max():+.4f} LSB")

    # superposition forms
    single = single_matrix_curve()
    inl_s, _ = endpoint_inl(single)
    raw, corrected = max_fixed_error(single, true)
    print(f"single matrix at r_low: INL {inl_s.min():+.4f} .. {inl_s.max():+.4f}; vs true raw {raw:.4f} LSB, endpoint-corrected {corrected:.4f} LSB")
    bench = single_leg_curve()
    raw_b, corrected_b = max_fixed_error(bench, true)
    where = np.argmax(np.abs(endpoint_inl(bench)[0] - inl))
    print(f"single-leg operating points: vs true raw {raw_b:.4f} LSB, endpoint-corrected {corrected_b:.4f} LSB at {where:#05x}")

    # difference that keeps the reconstruction within 0.02 LSB
    print("delta_ohm  single-matrix  single-leg  (endpoint-corrected LSB)")
    for delta in [-100, -20, -11, -10, 5, 10, 11, 12, 20, 50, 100, 200]:
        t = thevenin_curve(RLOW, RLOW + delta)
        print(f"{delta:+6d}     {max_fixed_error(single, t)[1]:.4f}        {max_fixed_error(single_leg_curve(RLOW, RLOW + delta), t)[1]:.4f}")
    forms = [("single-matrix, endpoint-corrected", lambda d: single, 1),
             ("single-leg, endpoint-corrected", lambda d: single_leg_curve(RLOW, RLOW + d), 1),
             ("single-leg, raw", lambda d: single_leg_curve(RLOW, RLOW + d), 0)]
    for label, curve, column in forms:
        print(f"{label} reaches 0.02 LSB at delta = {threshold(curve, column):.2f} ohm")


def threshold(curve, column, limit=0.02):
    lo, hi = 0.0, 100.0
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if max_fixed_error(curve(mid), thevenin_curve(RLOW, RLOW + mid))[column] > limit:
            hi = mid
        else:
            lo = mid
    return lo

if __name__ == "__main__":
    sys.exit(main())
