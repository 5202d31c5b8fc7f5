# dac12 schematic

dac12 is the whole 12-bit DAC as `delrung netlist` writes it from `design/dac12.toml`. At the design point it is a 5+7 split. The 31 thermometer legs, each two units and a leg switch, meet at VOUT. The 7-bit R-2R ladder joins VOUT through one more unit, and its far end carries a 2R termination whose switch is held at VREFL. A thermometer decoder drives the 31 thermometer switches from D[11:7], and the ladder's switches take D[6:0] directly. The array, switch row and decoder are not drawn yet, so signoff holds every row on dac12 to this schematic (its items `ROW/schematic`).

| port | direction | description |
|---|---|---|
| D[11:0] | input | binary code, 1.8 V CMOS levels, static |
| VREFH | supply | reference top, at VDD |
| VREFL | supply | reference bottom, 0 V |
| VOUT | output | unbuffered ladder output |
| VDD | supply | logic and switch drive |
| VSS | supply | ground, substrate and the dummies |

## Netlist

| part | at 5+7 | written as |
|---|---|---|
| thermometer legs | 31, units t*k*A and t*k*B | unit_res, unit_res, leg_switch on decoder output th*k* |
| ladder legs | 7, from nodes n0 to n6 | unit_res, unit_res, leg_switch on D[*i*] |
| termination | 1, from n0 | unit_res, unit_res, leg_switch with D on VSS |
| rungs | 6, n*i* to n*i*+1 | unit_res |
| joining unit | 1, n6 to VOUT | unit_res |
| dummies | 2, every pin on VSS | unit_res |
| decoder | 57 gates | inv, nand2, nor2 |

That is 3N + 2^(M+1) = 85 units that carry current, and 87 with the dummies that the array will hold at its ends. The netlister writes the same structure for every split from 2+10 to 5+7, and its tests check the unit count, the ports and the decoder's wiring for each one.

The units come from one list in `src/dac.rs`, which gives each unit its role, its two nets and its length. The netlister writes dac12 from it, and the tiler will place the array from the same list. A unit of the design's length is a unit_res instance. A unit of any other length is written out as its own segments, which is how the shifted-leg fault below reaches the netlist, and how it will reach the layout.

The leg switch is the cell of `doc/cells.md`. Its equal fingers are written as one kit device each with `m` and `mult`, so the DAC holds 530 MOS instances rather than 1,154.

## Decoder

Output *k* of the decoder is high when D[11:7] is *k* or more. It is built one input bit at a time. With *b* the new top bit and *x* the thermometer code of the bits below, the outputs under the middle are *b* OR *x*, the middle one is *b*, and those above are *b* AND *x*. A NOR2 or NAND2 gives each of these inverted, and a NAND2 or NOR2 of inverted inputs gives it true, so the levels alternate in polarity with no inverters between them. The first level takes whichever polarity makes the last one come out true, and each input bit has one inverter.

| bits | NAND2 | NOR2 | inverters | depth |
|---|---|---|---|---|
| 2 | 1 | 1 | 3 | 2 |
| 3 | 4 | 4 | 3 | 3 |
| 4 | 11 | 11 | 5 | 4 |
| 5 | 26 | 26 | 5 | 5 |

Every gate uses the design file's decoder size, 1 um nfet and 2 um pfet at 0.18 um. The series devices of a NAND2 or NOR2 are not widened, because the codes are static and the decoder only drives the leg switches' first inverters. `tests/dac.rs` evaluates the gate graph for every input of every size, and runs the 4-bit decoder in ngspice at tt for codes 0, 1, 7, 8 and 15.

## Linearity bench

`benches/linearity.sp` sweeps one code source from 0 to 4095 in a single DC analysis, with VREFH at the corner's VDD, VREFL at 0 V and VOUT unloaded. The fixture counts the thermometer steps of 128 codes that the code has passed, each at a threshold halfway between two counts, because ngspice 45 reads some integer literals, such as 15 and 31, one ulp high (review R7). D[11:7] are the bits of that count and D[6:0] those of the rest. The bits are added back up, and `code_error`, the largest difference from the swept code, is held at zero by the project row `linearity_fixture`. A copy of the bench with the integer comparison `>= 15` in place of `> 14.5` gives a `code_error` of 128 (`tests/linearity_bench.rs`).

The bench prints the largest |DNL| and |INL| against the endpoint line, their signed values and the codes where they occur, and writes the transfer curve to `curve.txt` in its run folder. A DNL belongs to the code that its step goes into. `tests/linearity_bench.rs` runs the bench on a stand-in for dac12 with two planted steps, the larger one first and then last, and holds the printed worst DNL and INL and their codes to a hand calculation. `make test` reads the tt curve back with `delrung linearity --against` and fails unless it gives the same figures within 1e-3 LSB and the same codes, and with `--limits` unless they meet the dnl and inl rows.

### Results

| corner | LSB (uV) | DNL (LSB) | at | INL (LSB) | at |
|---|---|---|---|---|---|
| tt | 439.45 | -0.027 | 0xf80 | +0.029 | 0x3ff |
| ss_hot | 395.51 | -0.036 | 0xf80 | +0.116 | 0x77f |
| ff_cold | 483.40 | -0.024 | 0x080 | -0.052 | 0x900 |
| ss_cold | 395.51 | -0.040 | 0x080 | -0.122 | 0x880 |
| ff_hot | 395.51 | -0.031 | 0xf80 | +0.109 | 0x77f |
| sf | 439.45 | -0.028 | 0x080 | -0.040 | 0xa00 |
| fs | 439.45 | -0.028 | 0xf80 | +0.061 | 0x6ff |

These are from `signoff run signoff/dac12.toml` on 2026-12-24, on the schematic, and the CI run of e65bdec on the same day gave the same figures and the mismatch figures below. Every largest |DNL| sits at a thermometer step and is negative. The ladder looks like 2R + s/3 from the output while a thermometer leg is 2R + s, so each carry into a new thermometer step falls short (review P1). The INL is largest at ss_cold, ss_hot and ff_hot, the three corners at 1.62 V, where the switches are weakest.

The mismatch rows run the same bench at tt for 40 samples with fixed seeds, each sample drawing every unit and every switch device anew.

| figure over 40 samples at tt | largest | median | least |
|---|---|---|---|
| \|DNL\| (LSB) | 0.216 (sample 3, 0x900) | 0.151 | 0.082 |
| \|INL\| (LSB) | 0.417 (sample 8, 0xcbf) | 0.235 | 0.125 |

Every sample meets the dnl_mc and inl_mc rows and the 0.5 LSB stretch row, and two samples lie over 0.4 LSB of INL. The sizing predicted a median worst of 0.26 LSB of DNL and 0.54 LSB of INL over all corners for the schematic switch (`doc/sizing.md`). signoff draws its samples at tt only, so the hot corners, where the sizing expects the stretch row to be hardest, are not sampled. The fixture gave back every code at every corner and in every sample.

## Shifted-leg fault

The fault `shifted_msb_leg` of `signoff/dac12.toml` applies `tests/faults/shifted_msb_leg.patch`, which lengthens every segment of the upper unit of thermometer leg 16 by 3 %, from 285 to 293.55 um, in the unit list of `src/dac.rs`. The leg's 2R rises by 1.5 %, so the step into 0x800 falls short. The ladder model with ideal switches and the kit's segment values at tt gives -1.88 LSB of DNL there (`tests/dac.rs`). In the CI run of e65bdec the dnl row on the patched schematic failed at every corner with -1.905 to -1.917 LSB at 0x800, against its 0.9 LSB limit. The nominal carry error at 0x800, about -0.03 LSB, makes up most of the difference from the model.

## Simulation time

signoff starts ngspice in its HSPICE mode, and in that mode ngspice solves every point of a DC sweep from a fresh operating point instead of the previous point's solution. A point of the DAC then takes about 30 Newton iterations rather than 10, and a full sweep of the schematic took 3 to 4 minutes with eight sweeps at once on the 8-core machine of the CI run that the README gives. Two changes to the first netlist made this affordable.

| netlist | 256 codes at tt | 256 codes at ff_cold |
|---|---|---|
| one device per switch finger, driver at 0.15 um | 19.2 s | not run |
| equal fingers as one device with `m` and `mult`, driver at 0.15 um | 9.9 s | 221 s |
| the same, driver and decoder at 0.18 um | not run | 19 s |

The figures are the analysis time that ngspice reported on 2026-12-24 for codes 0 to 255 of a copy of the bench in signoff's mode, without mismatch, each run beside one to four others. At ff_cold two 1/2 um inverters in series at 0.15 um, the leg switch's driver, do not converge from ngspice's junction start, so every point fell back to gmin stepping at about 400 iterations. At 0.18 um the same pair converges directly, and the sizing kept its pick with the driver and decoder at that length.
