# Central cells of dac12

The DAC repeats two cells. Every leg is two unit resistors in series ended by one leg switch, and the ladder rungs are single units with no switch. Both cells, and the leg that joins them, are drawn by `delrung tile` from `design/dac12.toml` and netlisted by `delrung netlist`.

## unit_res

One unit resistor of sky130_fd_pr__res_high_po, 1.41 um wide, drawn as 3 stripes of 280 um in series (the design point that `delrung size` chose, doc/sizing.md). The stripes sit at a 1.89 um pitch and are joined by metal1 straps at alternate ends. This is the unit core that the leg and the array tile. The unit_res cell adds a closed p+ tap ring on VSS (diffusion, local interconnect and metal1, each closed) 1 um from the heads, with its contacts at most 10 um apart.

| port | description |
|---|---|
| A | first stripe's lower head |
| B | last stripe's far head |
| VSS | tap ring, also the resistors' substrate terminal |

Magic extracts each stripe as sky130_fd_pr__res_high_po_1p41 with l = 280.16 um, 0.16 um longer than the drawn body, so the netlist writes that length. The cell is extracted with capacitance only, because Magic's resistance extraction crashes on a cell with no MOS. The nominal unit is 194.4 kΩ at tt.

## leg_switch

A single-pole double-throw switch. Two transmission gates join OUT to VREFH (D high) or to VREFL (D low). A local inverter pair makes DN and DP from D, so each gate sees a full complementary drive.

| port | description |
|---|---|
| D | code bit, 1.8 V CMOS |
| VREFH | reference top, at VDD |
| VREFL | reference bottom, never on a tap |
| OUT | bottom of the leg |
| VDD | inverter supply and n-well |
| VSS | ground and substrate tap |

| device | role | W / L (um) |
|---|---|---|
| MN1, MP1 | D to DN | 1 / 0.18, 2 / 0.18 |
| MN2, MP2 | DN to DP | 1 / 0.18, 2 / 0.18 |
| MN3, MP3 | VREFH gate | 0.42 / 0.18, 28 / 0.18 |
| MN4, MP4 | VREFL gate | 7 / 0.18, 0.42 / 0.18 |

All four switch devices are 0.18 um long because each of them leaks from VREFH at ff_hot in one state or the other. The inverter pair is 0.18 um long too, because at 0.15 um it does not converge in ngspice at ff_cold without gmin stepping at every point of a sweep (design review, N1). With VREFH at VDD and VREFL at 0 V only MP3 (high state) and MN4 (low state) conduct. `delrung size` chose their widths as the pair with the least bow over the corners on the extracted cell, and their partners MN3 and MP4 at 0.42 um, the narrowest that still keeps the DAC within the dnl and inl rows with VREFH down to 1.5 V (doc/sizing.md). Wide devices are split into equal fingers of at most 4 um (two of 3.5 um for the 7 um nfet, seven of 4 um for the 28 um pfet). The netlist writes the equal fingers of a device as one kit device with `m` and the kit's `mult` parameter both set to their count. `m` multiplies the device, and `mult` narrows its threshold mismatch to that of the fingers together. LVS merges the drawn fingers and compares their count with `m` (a count one short of the drawn fingers fails it), and at tt a 256-code sweep of the whole DAC gave the same DNL and INL, to six digits, as with one device per finger. With about a third of the MOS instances, a sweep of the whole DAC runs about twice as fast (doc/dac12.md).

Every drain and source column of the two gates carries contacts, mcon and a via1 array along its whole finger into a 0.30 um metal2 strip. The VREFH and VREFL strips run into one metal2 plate each in the gate channel, where their ports are labelled, and the OUT strips rise through via2 arrays into a metal3 band over each row, joined over the junction. At Magic's 585 Ω a pfet diffusion cut and 185 Ω an nfet cut, the contacts alone came to about 26 Ω of the high state and 28 Ω of the low state in the same drawing with a 32 um pfet and a 7 um nfet, and the metal added 1 to 2 Ω (a run on 2026-12-24 that set each net's extracted resistors to zero in turn, not repeated for the 28 um pfet of the design point). Before this drawing each column reached metal2 through a single via1, and VREFH, VREFL and OUT were 0.15 um metal2 risers across the cell.

The switch bench (`benches/switch.sp`) loads OUT with 1 uA and 3 uA in each state and takes the resistance from the difference, so the off gate's leakage cancels. The rows in `signoff/dac12.toml` hold each state under 396 Ω and their difference under 77 Ω. They bound only the bow of the difference at the tt unit, and the leg rows below hold the whole leg to review R1's budget.

| switch | corner | high state (Ω) | low state (Ω) | difference (Ω) | run |
|---|---|---|---|---|---|
| 7/32 um both gates, single via1 columns | tt | 156.9 | 191.4 | 34.5 | CI run of d2c6c84 |
| | ss_hot | 190.4 | 267.5 | 77.1 | CI run of d2c6c84 |
| 28/0.42 and 7/0.42 um, via arrays | tt | 172.3 | 181.7 | 9.4 | signoff sim, 2026-12-24 |
| | ss_hot | 210.6 | 257.8 | 47.2 | signoff sim, 2026-12-24 |
| schematic of the new switch | tt | 141.0 | 128.5 | 12.5 | signoff sim, 2026-12-24 |
| | ss_hot | 179.2 | 204.0 | 24.8 | signoff sim, 2026-12-24 |

The new figures are from `signoff run signoff/dac12.toml --only drc,lvs,pex` and `signoff sim signoff/dac12.toml switch` (and `--schematic`) on the design point committed with this page, at every corner. The worst difference is 49.2 Ω at ff_hot, within the 77 Ω row. The new switch's pfet is 28 um, not 32 um, so its high state is higher than before, but the low state's wiring fell from 63 Ω to 53 Ω above the schematic at tt. 15.9 Ω of the low state at tt and 16.5 Ω at ss_hot is an extraction fault (`studies/review/end_column.py` on 2026-12-24): on an end column whose contact holds an even number of cuts (the VREFL nfet's 3.5 um fingers hold 10), Magic ties the finger to one point between two cuts (review K3). The drawing keeps every cut, so the figures hold the fault. The hand check `tests/hand/switch_resistance.py` rebuilds the tt and ss_cold figures from kit operating points of the single devices plus the contacts. The high state agrees within 6 %, and the low state is 18 % (tt) and 30 % (ss_cold) above it, which stands in `signoff/pending` as a listed miss.

| cell | size (um) | area (um²) | wiring capacitance (fF) | resistors extracted |
|---|---|---|---|---|
| unit_res | 8.44 × 287.57 | 2427.1 | 4.09 | none ("c" only) |
| leg_switch | 7.56 × 12.03 | 90.9 | 38.2 | 234 |
| leg | 14.11 × 299.35 | 4223.8 | 46.9 | 249 |

The areas, capacitances and counts are signoff's, from the same run.

## leg

Two unit cores in series and the leg switch. The cores stand side by side, so the six stripes form one chain with straps at alternate ends, and one closed p+ tap ring on VSS encloses all of them. There is no ring around either unit alone, so the guard-ring check sees a dropped ring (design review, T3). The switch sits below the ring, mirrored so that its VSS tap meets the ring's lower side, where a metal1 bridge joins the two. TOP and the wire from the lower unit to the switch's OUT leave the ring on metal2, which crosses the ring's metal1.

| port | description |
|---|---|
| D | code bit, 1.8 V CMOS |
| VREFH | reference top, at VDD |
| VREFL | reference bottom, never on a tap |
| TOP | top of the leg, the first stripe's lower head |
| VDD | inverter supply and n-well |
| VSS | guard ring, switch tap and substrate |

Each net carries one label in the cell, because Magic's resistance extraction crashes when two labels of different names sit on one net (design review, T1). The leg is extracted with "rc". Its ring contacts stand at most 10 um apart. With the inverter pair at 0.15 um the extracted netlist held 435 resistors, 124 of them on VSS, and with continuous contact rows, as unit_res had them before, 677, 366 of them on VSS (`signoff extract signoff/dac12.toml leg` on 2026-12-24). With the pair at 0.18 um `signoff run` reported 483 resistors on 2026-12-24, 175 of them between pieces of VSS and 176 between pieces of VDD, the ones on VDD from the switch's continuous n-tap contact row. With the redrawn switch and the design point of this page the leg's netlist holds 249 resistors (`signoff run --only drc,lvs,pex` on 2026-12-24). We have not traced where the count fell.

### Series wires

`delrung tile` writes `build/layout/leg.wires` with the resistance of every wire in series with the leg, from the drawn geometry and the sheet, contact and cut-array rules of the kit's Magic technology file. The tile fails on a wire over 0.005 % of the leg's 2R at tt (19.44 Ω here, from the kit's resistor model). The figures below are from `delrung tile --design design/dac12.toml` on 2026-12-24.

| wire | from, to | Ω |
|---|---|---|
| top | first stripe's head to the TOP label, mcon, via1 and metal2 | 6.26 |
| strap 1-2, 2-3, 4-5, 5-6 | head to head within a unit, mcon and metal1 | 0.89 each |
| units | last stripe of the upper unit to the first of the lower one | 0.89 |
| switch | last stripe's head to the switch's OUT band, mcon, via1 arrays, 0.4 um metal2 and a via2 pad | 1.77 |

The switch wire is checked against Magic's "rc" extraction of the same layout (`tests/hand/leg_wire.py`). The check sends 1 A from the resistor's terminal on OUT into the switch's transistors in the extracted network and follows the wire while one link carries at least 90 % of the current through its node. On the netlist of the CI run of e0d0651 that is one link of 1.91 Ω, 8 % above the tiler's 1.77 Ω, within the check's 25 %. The earlier drawing's wire, to a 0.15 um metal2 riser, was 6.53 Ω in the tiler. The straps do not compare this way, because the extraction adds 11.5 Ω (lower heads) and 21.2 Ω (upper heads) that the tiler does not count (design review, L1).

### Leg bench

The leg bench (`benches/leg.sp`) loads TOP with 1 uA and 3 uA in each state, like the switch bench, and runs two unit_res cells in series beside it as the leg's 2R at the same corner. The rows hold the rest of the leg, in ppm of that 2R, at most 1000 ppm in each state and 159 ppm between the states. In the nodal solve of the 5+7 design point these bounds keep the switch part within the 0.1 LSB of DNL and 0.2 LSB of INL that review R1 allows with no mismatch, and the derivation stands beside the rows in `signoff/dac12.toml`.

| corner | 2R (Ω) | high state (Ω) | low state (Ω) | high (ppm) | low (ppm) | difference (ppm) |
|---|---|---|---|---|---|---|
| tt | 388,800 | 389,080 | 389,090 | 712.8 | 736.4 | 23.7 |
| ss_hot | 466,100 | 466,410 | 466,460 | 676.7 | 777.6 | 100.9 |
| ff_cold | 324,530 | 324,770 | 324,770 | 761.1 | 743.0 | 18.1 |
| ss_cold | 319,500 | 319,820 | 319,780 | 985.0 | 877.5 | 107.5 |
| ff_hot | 473,430 | 473,720 | 473,770 | 607.4 | 710.9 | 103.5 |
| sf | 388,800 | 389,090 | 389,080 | 743.2 | 723.9 | 19.3 |
| fs | 388,800 | 389,070 | 389,100 | 687.9 | 750.0 | 62.2 |

These figures are from `signoff sim signoff/dac12.toml leg` on 2026-12-24, on the extracted "rc" netlist of the leg of the design point committed with this page. The Ω columns are rounded to five digits, and the ppm columns are the bench's own. About 82 Ω of each state, 211 ppm at tt, is what the extraction adds at the straps and the TOP head and the silicon does not have (review L1), and 15.9 Ω of the low state at tt (16.5 Ω at ss_hot) is the switch's end-column fault (review K3). The closest row is the high state at ss_cold (985 against 1000 ppm). With the earlier switch of single via1 columns the leg's difference at ss_hot was 152.6 against 159 ppm (CI run of d2c6c84), and now it is 100.9 ppm.

## Guard-ring check

`make guard-ring` runs `checks/guard_ring.py` (KLayout) on the GDS of unit_res and leg that Magic writes. `delrung tile` writes beside each cell a small view, `build/layout/CELL.resistors`, with the number of poly resistors it drew (touching ppolyres rectangles counted as one), and the check holds the drawn cell to it.

| the check holds | how |
|---|---|
| every poly resistor counted | each poly piece that carries the poly resistor marker, rpm or urpm is one resistor, whatever its implants; their count must equal the tiler's |
| the whole resistor inside one ring | one piece of p+ tap (tap under psdm, off the n-well) has a hole that holds every resistor whole, heads included |
| the ring's own band | the hole grown by the ring's narrowest width; a tap strip merged onto the ring from outside, like the leg switch's tap below the leg's ring, lies beyond it. A ring narrowed anywhere narrows the band everywhere, so a ring of unequal sides can fail; the tiler draws equal sides |
| li1 and metal1 closed | each closed over the band around every resistor |
| contacts of the ring's own | licon under mcon inside the band and its li1, on every side, no two neighbours along the hole's edge more than 10.5 um apart (`RING_GAP_UM`; the check's own default is 25 um) |

| cell | resistors (tiler, drawn) | ring (um) | band (um) | contacts of its own | largest gap (um) |
|---|---|---|---|---|---|
| unit_res | 3, 3 | 8.19 × 287.32 | 0.500 | 64 | 9.855 |
| leg | 6, 6 | 13.86 × 287.32 | 0.500 | 66 | 9.855 |

The figures are from `make guard-ring` on 2026-12-25 at the design point of this page. The contact counts agree with the tiler's rule by hand (2 and 3 contacts across, 30 along each side; `tests/guard_ring`). Before the band, the check also counted the 20 contacts of the leg switch's tap strip as ring contacts (86 for the leg), so a missing stretch of ring contacts above the switch passed (review G3).

The tests in `tests/guard_ring/` mutate copies of the tiler's GDS: each ring side removed from the tap, li1 or metal1, a gap cut in the ring, a resistor outside the ring, two ringed cells with no ring around both, contacts removed from each side, gaps just under and over the limit and two gaps in either order, a side thinned to 0.3 um, two sides thinned unequally in either order (the band is the narrower), a side just wide enough for the contacts (0.335 um) and one 5 nm narrower, the three cases of review G1 to G3, one resistor more and one fewer than the tiler drew, a stripe without its implants (which still counts), and missing, garbled and wrong-cell counts.
