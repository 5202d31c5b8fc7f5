# Central cells of dac12

The DAC repeats two cells. Every leg is two unit resistors in series ended by one leg switch, and the ladder rungs are single units with no switch. Both cells are drawn by `delrung tile` from `design/dac12.toml` and netlisted by `delrung netlist`.

## unit_res

One unit resistor of sky130_fd_pr__res_high_po, 1.41 um wide, drawn as 4 stripes of 300 um in series. The stripes sit at a 1.89 um pitch and are joined by metal1 straps at alternate ends. A closed p+ tap ring on VSS (diffusion, local interconnect and metal1, each closed) surrounds them 1 um from the heads.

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
| MN3, MP3 | VREFH gate | 4 / 0.18, 17.5 / 0.18 |
| MN4, MP4 | VREFL gate | 4 / 0.18, 17.5 / 0.18 |

All four switch devices are 0.18 um long because each of them leaks from VREFH at ff_hot in one state or the other. The pfet is 17.5 um so that the difference between the two states is about the same at ss_cold, where the pfet is weakest, and at ff_hot, where the nfet is weakest. Wide devices are split into equal fingers of at most 4 um.

The switch bench (`benches/switch.sp`) loads OUT with 1 uA and 3 uA in each state and takes the resistance from the difference, so the off gate's leakage cancels. The rows in `signoff/dac12.toml` hold each state under 560 Ω (0.1 % of 2R) and their difference under 109 Ω, the difference that bows the curve by 0.2 LSB at R = 280 kΩ.

| corner | high state (Ω) | low state (Ω) | difference (Ω) |
|---|---|---|---|
| tt | 286.6 | 281.2 | 5.4 |
| ss_hot | 348.0 | 416.5 | 68.5 |
| ff_cold | 238.6 | 201.9 | 36.7 |
| ss_cold | 348.1 | 268.9 | 79.2 |
| ff_hot | 301.8 | 373.8 | 72.0 |
| sf | 305.9 | 273.3 | 32.7 |
| fs | 270.8 | 289.9 | 19.0 |

These figures are from `signoff run signoff/dac12.toml` on 2026-12-23, on the extracted "rc" netlist of the design point committed with this page. About 34 Ω of the low state and 39 Ω of the high state is diffusion contact resistance, from 185 Ω per n+ cut and 585 Ω per p+ cut in the kit's extraction rules. The hand check `tests/hand/switch_resistance.py` rebuilds the tt and ss_cold figures from kit operating points of the single devices plus that contact resistance, and agrees within 15 %.

| cell | size (um) | area (um²) | wiring capacitance (fF) |
|---|---|---|---|
| unit_res | 10.33 × 307.57 | 3177.2 | 5.15 |
| leg_switch | 7.56 × 12.03 | 90.9 | 27.8 |
