# Central cells of dac12

The DAC repeats two cells. Every leg is two unit resistors in series ended by one leg switch, and the ladder rungs are single units with no switch. Both cells are drawn by `delrung tile` from `design/dac12.toml` and netlisted by `delrung netlist`.

## unit_res

One unit resistor of sky130_fd_pr__res_high_po, 1.41 um wide, drawn as 3 stripes of 285 um in series (the design point that `delrung size` chose, doc/sizing.md). The stripes sit at a 1.89 um pitch and are joined by metal1 straps at alternate ends. A closed p+ tap ring on VSS (diffusion, local interconnect and metal1, each closed) surrounds them 1 um from the heads.

| port | description |
|---|---|
| A | first stripe's lower head |
| B | last stripe's far head |
| VSS | tap ring, also the resistors' substrate terminal |

Magic extracts each stripe as sky130_fd_pr__res_high_po_1p41 with l = 300.16 um, 0.16 um longer than the drawn body, so the netlist writes that length. The cell is extracted with capacitance only, because Magic's resistance extraction crashes on a cell with no MOS. The nominal unit is about 280 kΩ.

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
| MN1, MP1 | D to DN | 1 / 0.15, 2 / 0.15 |
| MN2, MP2 | DN to DP | 1 / 0.15, 2 / 0.15 |
| MN3, MP3 | VREFH gate | 7 / 0.18, 32 / 0.18 |
| MN4, MP4 | VREFL gate | 7 / 0.18, 32 / 0.18 |

All four switch devices are 0.18 um long because each of them leaks from VREFH at ff_hot in one state or the other. `delrung size` chose the widths as the pair with the least bow over the corners (doc/sizing.md). Wide devices are split into equal fingers of at most 4 um (two of 3.5 um for the nfet, eight of 4 um for the pfet), and the netlist has one device per finger.

The switch bench (`benches/switch.sp`) loads OUT with 1 uA and 3 uA in each state and takes the resistance from the difference, so the off gate's leakage cancels. The rows in `signoff/dac12.toml` hold each state under 396 Ω (0.1 % of 2R) and their difference under 77 Ω, the difference that bows the curve by 0.2 LSB at R = 197.9 kΩ.

| corner | high state (Ω) | low state (Ω) | difference (Ω) |
|---|---|---|---|
| tt | 156.9 | 191.4 | 34.5 |
| ss_hot | 190.4 | 267.5 | 77.1 |
| ff_cold | 130.5 | 146.1 | 15.6 |
| ss_cold | 189.8 | 185.4 | 4.3 |
| ff_hot | 166.0 | 241.6 | 75.6 |
| sf | 167.2 | 186.5 | 19.3 |
| fs | 148.4 | 196.7 | 48.2 |

These figures are from `signoff run signoff/dac12.toml` on 2026-12-24, on the extracted "rc" netlist of the design point committed with this page. The difference at ss_hot is 0.14 Ω over its row, which stands in `signoff/pending`. The extracted cell is 34 Ω (high) and 63 Ω (low) above the schematic at tt (doc/switch_table.md), while the contacts account for about 24 Ω and 28 Ω. The rest is wiring in the cell that no hand figure covers yet, and it moves the balance of the two states that the sizing struck on schematic figures (design review, K3). The hand check `tests/hand/switch_resistance.py` rebuilds the tt and ss_cold figures from kit operating points of the single devices plus that contact resistance. It agreed within 15 % for the earlier 4/17.5 um switch, but for this one the low state is 25 % (tt) and 37 % (ss_cold) above it, which stands in `signoff/pending` as a listed miss.

| cell | size (um) | area (um²) | wiring capacitance (fF) |
|---|---|---|---|
| unit_res | 8.44 × 292.57 | 2469.3 | 3.99 |
| leg_switch | 9.45 × 12.03 | 113.6 | 39.2 |
