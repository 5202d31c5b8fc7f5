#!/usr/bin/env python3
# Mirror error of one PMOS stage and of a PMOS stage followed by an NMOS stage
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path("build/studies/review").resolve()
HERE.mkdir(parents=True, exist_ok=True)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
IREF = 2e-6
# an optional argument scales every device area at constant W/L
AREA = float(sys.argv[1]) if len(sys.argv) > 1 else 1.0
PMOS = (round(15.0 * math.sqrt(AREA), 3), round(10.0 * math.sqrt(AREA), 3))
NMOS = (round(5.0 * math.sqrt(AREA), 3), round(10.0 * math.sqrt(AREA), 3))
COPIES = 4
DRAWS = 100
SEED = 7

DECK = """* PMOS mirror and PMOS-then-NMOS mirror, 2 uA reference, {corner}
.lib {kit}/sky130.lib.spice {corner}

.param iref={iref}

* PMOS diode, one PMOS output with its drain held at the diode voltage
.subckt pstage vdd iout
iref pd 0 {{iref}}
xdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w={pw} l={pl}
xout out pd vdd vdd sky130_fd_pr__pfet_01v8 w={pw} l={pl}
vsense out held 0
ehold held 0 pd 0 1
fout 0 iout vsense 1
rout iout 0 1
.ends

* The core PMOS output feeds the NMOS diode directly, as in the beta
* multiplier. The NMOS output drain is held at the NMOS diode voltage.
.subckt pnstage vdd iout
iref pd 0 {{iref}}
xdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w={pw} l={pl}
xcore nd pd vdd vdd sky130_fd_pr__pfet_01v8 w={pw} l={pl}
xndiode nd nd 0 0 sky130_fd_pr__nfet_01v8 w={nw} l={nl}
xnout out nd 0 0 sky130_fd_pr__nfet_01v8 w={nw} l={nl}
vsense held out 0
ehold held 0 nd 0 1
fout 0 iout vsense 1
rout iout 0 1
.ends

vdd vdd 0 1.8
{instances}

.control
* Seed here and re-parse before every draw. A seed in .options is applied again
* at each mc_source and repeats the same draw, and rndseed in .spiceinit was
* not honoured by agauss in ngspice 45.
setseed {seed}
let draws = {draws}
let run = 0
dowhile run < draws
  mc_source
  op
  print {vectors}
  let run = run + 1
end
{extra}
.endc
.end
"""

OPERATING = """let vsg = v(vdd) - v(xa1.pd)
print vsg @m.xa1.xdiode.msky130_fd_pr__pfet_01v8[vth] @m.xa1.xdiode.msky130_fd_pr__pfet_01v8[gm]
print v(xb1.nd) @m.xb1.xndiode.msky130_fd_pr__nfet_01v8[vth] @m.xb1.xndiode.msky130_fd_pr__nfet_01v8[gm]
print v(xb1.pd) v(xb1.nd)"""


def run_deck(corner, draws, extra=""):
    names = [f"a{k}" for k in range(1, COPIES + 1)] + [f"b{k}" for k in range(1, COPIES + 1)]
    instances = "\n".join(f"x{name} vdd {name} {'pstage' if name[0] == 'a' else 'pnstage'}" for name in names)
    deck = DECK.format(corner=corner, kit=KIT, iref=IREF, pw=PMOS[0], pl=PMOS[1], nw=NMOS[0], nl=NMOS[1],
                       instances=instances, seed=SEED, draws=draws, vectors=" ".join(f"v({n})" for n in names), extra=extra)
    suffix = "" if AREA == 1.0 else f"_area{AREA:g}"
    path = HERE / f"mirror_{corner}{suffix}.spice"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=HERE, capture_output=True, text=True, check=True)
    path.with_suffix(".log").write_text(run.stdout + run.stderr)
    values = {}
    for line in run.stdout.splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if found:
            values.setdefault(found.group(1), []).append(float(found.group(2)))
    return values


def kit_coefficient(device):
    text = (KIT / "continuous" / "models_global.spice").read_text()
    return float(re.search(rf"sw_mm_vth0_{device}\s*=\s*(\S+)", text).group(1))


def nmos_geometry_factor(w, l):
    # the nfet_01v8 subcircuit scales delvto (mismatch included) by this product
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def main():
    # nominal operating point
    nominal = run_deck("tt", 1, OPERATING)
    vsg = nominal["vsg"][0]
    p_vth = abs(nominal["@m.xa1.xdiode.msky130_fd_pr__pfet_01v8[vth]"][0])
    p_gm = nominal["@m.xa1.xdiode.msky130_fd_pr__pfet_01v8[gm]"][0] / IREF
    vgs = nominal["v(xb1.nd)"][0]
    n_vth = nominal["@m.xb1.xndiode.msky130_fd_pr__nfet_01v8[vth]"][0]
    n_gm = nominal["@m.xb1.xndiode.msky130_fd_pr__nfet_01v8[gm]"][0] / IREF
    a_nom = np.mean([nominal[f"v(a{k})"][0] for k in range(1, COPIES + 1)]) / IREF - 1
    b_nom = np.mean([nominal[f"v(b{k})"][0] for k in range(1, COPIES + 1)]) / IREF - 1
    print(f"PMOS {PMOS[0]:g}/{PMOS[1]:g} um: VSG {vsg:.3f} V, |Vth| {p_vth:.3f} V, overdrive {vsg - p_vth:.3f} V, gm/Id {p_gm:.2f} /V")
    print(f"NMOS {NMOS[0]:g}/{NMOS[1]:g} um: VGS {vgs:.3f} V, Vth {n_vth:.3f} V, overdrive {vgs - n_vth:.3f} V, gm/Id {n_gm:.2f} /V")
    print(f"systematic error without mismatch: PMOS stage {100 * a_nom:+.3f} %, PMOS+NMOS {100 * b_nom:+.3f} %")

    # hand calculation
    p_coef = kit_coefficient("sky130_fd_pr__pfet_01v8")
    n_coef = kit_coefficient("sky130_fd_pr__nfet_01v8")
    p_sigma_vth = p_coef / math.sqrt(PMOS[0] * PMOS[1])
    n_sigma_vth = n_coef / math.sqrt(NMOS[0] * NMOS[1]) * nmos_geometry_factor(*NMOS)
    p_pair = math.sqrt(2) * p_sigma_vth * p_gm
    n_pair = math.sqrt(2) * n_sigma_vth * n_gm
    print(f"kit: sw_mm_vth0 pfet_01v8 {p_coef:.4g} V.um, nfet_01v8 {n_coef:.4g} V.um")
    print(f"hand: sigma Vth PMOS {1e3 * p_sigma_vth:.3f} mV, NMOS {1e3 * n_sigma_vth:.3f} mV")
    print(f"hand 3 sigma: PMOS pair {300 * p_pair:.2f} %, NMOS pair {300 * n_pair:.2f} %, both {300 * math.hypot(p_pair, n_pair):.2f} %")

    # Monte Carlo
    draws = run_deck("tt_mm", DRAWS)
    a = np.concatenate([draws[f"v(a{k})"] for k in range(1, COPIES + 1)]) / IREF - 1
    b = np.concatenate([draws[f"v(b{k})"] for k in range(1, COPIES + 1)]) / IREF - 1
    for label, err in [("PMOS stage", a), ("PMOS+NMOS", b)]:
        sigma = err.std(ddof=1)
        spread = 1.96 / math.sqrt(2 * (len(err) - 1))
        print(f"MC {label}: {len(err)} samples, mean {100 * err.mean():+.3f} %, 3 sigma {300 * sigma:.2f} % "
              f"({300 * sigma * (1 - spread):.2f} to {300 * sigma * (1 + spread):.2f} % at 95 %), "
              f"worst {100 * np.max(np.abs(err)):.2f} %")
    ratio = (b.std(ddof=1) / a.std(ddof=1))
    print(f"MC ratio of sigmas, two stages to one: {ratio:.2f}")


if __name__ == "__main__":
    main()
