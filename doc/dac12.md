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

The rows dnl, inl, dnl_mc, inl_mc, inl_stretch and linearity_fixture run the short form of the bench, `benches/linearity.sp` (`doc/shortform.md`). One DC sweep drives 36 fit codes and a check set of 256 codes at a corner or 64 in a mismatch sample, with VREFH at the corner's VDD, VREFL at 0 V and VOUT unloaded. Its post, `delrung shortform linearity`, fits every leg's and rung's resistance, both switch states of every leg and their leakage from the fit codes, rebuilds all 4096 codes with the nodal solve, and prints the largest |DNL| and |INL| of the rebuilt curve against the endpoint line, their signed values and codes. It writes the rebuilt curve to `curve.txt` in the run folder and fails the run when a check code's VOUT is more than 0.02 LSB from the rebuild. A DNL belongs to the code that its step goes into.

The code fixture counts the thermometer steps of 128 codes that the code has passed, each at a threshold halfway between two counts, because ngspice 45 reads some integer literals, such as 15 and 31, one ulp high (review R7). D[11:7] are the bits of that count and D[6:0] those of the rest. The bits are added back up, and `code_error`, the largest difference from the driven code over every swept code, is held at zero by the project row `linearity_fixture`.

The full sweep of all 4096 codes stays as `benches/linearity_full.sp`, with the same fixture, which `make predictions` runs at tt, ss_cold and ff_hot and in two tt samples. A copy of it with the integer comparison `>= 15` in place of `> 14.5` gives a `code_error` of 128, and on a stand-in with two planted steps, the larger first and then last, it prints the worst DNL and INL and their codes of a hand calculation (`tests/linearity_bench.rs`). `make predictions` reads its tt curve back with `delrung linearity --against` and fails unless that gives the same figures within 1e-3 LSB and the same codes, and with `--limits` unless they meet the dnl and inl rows.

### Results

| corner | LSB (uV) | DNL (LSB) | at | INL (LSB) | at | check (LSB) |
|---|---|---|---|---|---|---|
| tt | 439.45 | -0.030 | 0x080 | -0.048 | 0x980 | 2.7e-5 |
| ss_hot | 395.51 | -0.036 | 0xf80 | +0.071 | 0x6ff | 4.4e-5 |
| ff_cold | 483.40 | -0.028 | 0x080 | -0.096 | 0x880 | 1.9e-5 |
| ss_cold | 395.51 | -0.046 | 0x080 | -0.195 | 0x880 | 7.5e-5 |
| ff_hot | 395.51 | -0.031 | 0xf80 | +0.072 | 0x6ff | 3.4e-5 |
| sf | 439.45 | -0.032 | 0x080 | -0.090 | 0x880 | 2.9e-5 |
| fs | 439.45 | -0.028 | 0xf80 | +0.028 | 0x07f | 3.0e-5 |

These and the mismatch figures below are from the short form in the CI run of df940bb on 2026-12-24, on the schematic of the design point (3 by 280 um units, a 28 um VREFH pfet and a 7 um VREFL nfet with 0.42 um partners). The check column is the largest |VOUT difference| of a check code from the rebuild. The full sweeps of `make predictions` in the same run agree with the rebuild within 3.4e-5 LSB on every code at tt and ff_hot and in samples 1 and 2, and on the worst |DNL| and |INL| within 2.3e-5 LSB. Every largest |DNL| sits at a thermometer step and is negative. The ladder looks like 2R + s/3 from the output while a thermometer leg is 2R + s, so each carry into a new thermometer step falls short (review P1). The INL is largest at ss_cold, where the schematic switch's two states differ most (178.5 Ω high against 122.6 Ω low). The sizing balanced the two states on the extracted cell, whose low state carries about 53 Ω more wiring than the schematic, so the schematic DAC bows more at ss_cold than the drawn one will.

The mismatch rows run the same bench at tt for 40 samples with fixed seeds, each sample drawing every unit and every switch device anew.

| figure over 40 samples at tt | largest | median | least |
|---|---|---|---|
| \|DNL\| (LSB) | 0.220 (sample 3, 0x900) | 0.155 | 0.081 |
| \|INL\| (LSB) | 0.391 (sample 8, 0xcbf) | 0.242 | 0.133 |

Every sample meets the dnl_mc and inl_mc rows and the 0.5 LSB stretch row, and none lies over 0.4 LSB of INL. Every sample's check codes lie within 2.7e-5 LSB of its rebuild. The sizing predicted a median worst of 0.27 LSB of DNL and 0.55 LSB of INL over all corners for the extracted switch (`doc/sizing.md`). signoff draws its samples at tt only, so the hot corners, where the sizing expects the stretch row to be hardest, are not sampled. The fixture gave back every swept code at every corner and in every sample.

## Settle bench

`benches/settle.sp` loads VOUT with 1 pF and steps the code from 0x7FF to 0x800 at 100 ns and back at 5.1 us, through the linearity bench's code fixture. This is the largest internal change of the DAC, every ladder leg and one thermometer leg switching at once, for an output step of one LSB. The fixture's bits reach the DAC through 1 kΩ and 20 fF each (20 ps). Without them the transient stopped at the first inverter with a time step of 1e-21 s, because a B-source that jumps between two time points gives ngspice no breakpoint to step to.

Each phase's final value is VOUT at the phase's end, 5 us after its step. The bench prints, for each step, the time from the code edge (the code at 2047.5, where the fixture switches) to VOUT's last exit from 0.5 LSB (VREFH/8192) of that final value, interpolated to the band's edge, and `msb_us`, the later of the two. The time step is at most 1 ns, under 0.2 % of the settling time, and reltol is 1e-6. A step that has not settled within half of its phase fails the run, because its end value would then not be final, and so does a step that never leaves the band.

`tests/settle_bench.rs` runs the bench on a stand-in whose VOUT follows the code through one resistor into the bench's 1 pF. A 100 LSB step and a 1 LSB step give tau·ln(step / 0.5 LSB) within 2 % rising and falling (the runs agree to 1e-5). With a different resistor for each direction, the later step is printed in both orders, and steps that settle in 2.45 us and 2.55 us pass and fail the half-phase limit.

| corner | rising (us) | falling (us) | step (LSB) |
|---|---|---|---|
| tt | 0.458 | 0.457 | 0.971 |
| ss_hot | 0.651 | 0.650 | 0.966 |
| ff_cold | 0.312 | 0.312 | 0.975 |
| ss_cold | 0.312 | 0.311 | 0.961 |
| ff_hot | 0.651 | 0.651 | 0.971 |
| sf | 0.458 | 0.457 | 0.971 |
| fs | 0.458 | 0.457 | 0.972 |

The figures of this table and the next are from the CI run of e0d0651 on 2026-12-24, on the schematic. The worst is 0.651 us at ff_hot, against the settle row's 2 us and the sizing model's 0.65 us (`doc/sizing.md`). Settling follows the unit's resistance and capacitance, so the two hot corners, where the unit is largest, are the slowest, and the MOS corner hardly matters. The step is short of one LSB by the carry error of the dnl row at 0x800.

## Supply bench

The rows supply and supply_dac run the short form, `benches/supply.sp` (`doc/shortform.md`). It sweeps the 36 fit codes, rebuilds every code's VREFH current from them, leakage included, and sweeps the 16 codes around the rebuild's largest. Its post, `delrung shortform supply`, prints the largest measured current of that window with its code, and fails when any of the 16 is more than 1 % from the rebuild or the largest lies on the window's edge. VREFH's current holds the leakage of every off VREFH gate (review R6). At code 0 every leg is low, so the current there is leakage alone, and the post prints the rebuild's current there as `leak_na`.

The bench also holds ibias on a supply source of its own, every output at mid-supply, and the post adds ibias's supply current in the window to the largest VREFH current as the supply row's `current_ua` (`doc/bias.md`). The project row supply_dac holds the largest VREFH current alone to 85 uA, the supply row's 100 uA less the 15 uA that the sizing budgets for ibias at its worst corner (`design/sizing.toml`).

| corner | largest VREFH current (uA) | at | window from the rebuild | rebuilt current at code 0 (nA) |
|---|---|---|---|---|
| tt | 44.209 | 0x7d5 | 0.003 % | -3.3 |
| ss_hot | 33.225 | 0x7d5 | 0.003 % | 58.5 |
| ff_cold | 58.264 | 0x7d5 | 0.002 % | -3.8 |
| ss_cold | 48.412 | 0x7d5 | 0.005 % | -5.7 |
| ff_hot | 33.182 | 0x7d5 | 0.003 % | 873.3 |
| sf | 44.208 | 0x7d5 | 0.003 % | -3.2 |
| fs | 44.211 | 0x7d5 | 0.003 % | -1.9 |

The figures are from the CI run of df940bb. The worst is 58.26 uA at ff_cold, where VDD is 1.98 V and the unit is 162 kΩ. The current is nearly symmetric about the middle code, so the worst sits at 0x7D5 or at its mirror 0x82B as the switches' two states differ. The rebuild is good to about 0.003 %, and at every corner it put the peak at 0x7D5. The full sweep at ff_cold in the same run draws its largest current at 0x82B, 58.26366 uA, 2 ppm above its 58.26353 uA at 0x7D5, so the printed figure sits that much under the full sweep's. At ff_hot the off gates leak 0.87 uA in the rebuild, where the full sweep of the schematic measured 0.88 uA (CI run of e0d0651), and the sizing counts 0.88 uA for each leg's larger off-state leakage on the extracted cell. At the cold corners the leakage is under 0.3 nA in the full sweep, and the rebuild's current at code 0 is the fit's residual of a few nA, under 0.02 % of the worst current. `delrung predict current` gives the full sweep's ff_cold figure from the nodal solve within 0.001 % (`doc/prediction.md`).

The full sweep stays as `benches/supply_full.sp`. `tests/supply_bench.rs` plants two unequal current peaks on a stand-in, the larger first and then last, and at codes 0 and 4095, and sees it print the larger one at its code; a short sweep and a lost code fail its run.

## VREFH below VDD

VREFH is specified at VDD only, because the pfet of the VREFH gate loses its drive as VREFH falls (review R3). Both linearity benches take VREFH from the parameter vrefh, which follows VDD unless it is given, and print the VREFH they ran at. `make characterise-vrefh` runs the short form on the schematic at 1.2 V and 1.5 V at tt and ss_cold, without mismatch. These figures are characterisation and no row holds them.

| corner | VREFH (V) | LSB (uV) | DNL (LSB) | at | INL (LSB) | at | check (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 292.97 | -0.098 | 0x080 | -0.909 | 0x800 | 5.6e-4 |
| tt | 1.5 | 366.21 | -0.043 | 0x080 | -0.214 | 0x880 | 6.3e-5 |
| ss_cold | 1.2 | 292.97 | -0.212 | 0x080 | -2.297 | 0x800 | 5.0e-3 |
| ss_cold | 1.5 | 366.21 | -0.057 | 0x080 | -0.340 | 0x800 | 1.4e-4 |

The run of the short form was made on 2026-12-24 with the netlist of this page, whose VREFH gate is a 28 um pfet with a 0.42 um nfet partner. An earlier run of the full sweep on the same netlist gave the same figures within 0.004 LSB (-2.293 LSB at ss_cold and 1.2 V). At 1.5 V the DAC stays within 0.34 LSB of INL at both corners, so the range from 1.5 V to VDD that the sizing keeps for the partners holds (`doc/sizing.md` predicts 0.30 LSB at its worst corner on the extracted switch). At 1.2 V the pfet of the VREFH gate has 0.6 V less gate drive. The INL then peaks at the middle code, the shape of a high state much weaker than the low one, and at ss_cold it reaches 2.30 LSB, over the inl row's 1.5 LSB that holds at VREFH = VDD. With the earlier switch of a 32 um pfet and a 7 um nfet partner the same runs gave -0.741 and -1.924 LSB at 1.2 V, and -0.145 and -0.246 LSB at 1.5 V, so the narrower pfet and partner cost characterisation range below 1.5 V. The fixture gave back every swept code in all four runs. The check grows as the VREFH gate weakens, to 0.005 LSB at ss_cold and 1.2 V, where each switch state's resistance moves most with its current, and stays inside its 0.02 LSB.

## Shifted-leg fault

The fault `shifted_msb_leg` of `signoff/dac12.toml` applies `tests/faults/shifted_msb_leg.patch`, which lengthens every segment of the upper unit of thermometer leg 16 by 3 %, from 280 to 288.4 um, in the unit list of `src/dac.rs`. The leg's 2R rises by 1.5 %, so the step into 0x800 falls short. The ladder model with ideal switches and the kit's segment values at tt gives -1.88 LSB of DNL there (`tests/dac.rs`). In the CI run of df940bb the dnl row on the patched schematic, measured by the short form, failed at every corner with -1.907 to -1.920 LSB at 0x800, against its 0.9 LSB limit, and every check code of the fault runs stayed within 7.5e-5 LSB of the rebuild. The full sweep in the CI run of e65bdec gave -1.905 to -1.917 LSB. The nominal carry error at 0x800, about -0.03 LSB, makes up most of the difference from the model.

## Simulation time

signoff starts ngspice in its HSPICE mode, and in that mode ngspice solves every point of a DC sweep from a fresh operating point instead of the previous point's solution. A point of the DAC then takes about 30 Newton iterations rather than 10, and a full sweep of the schematic took 3 to 4 minutes with eight sweeps at once on the 8-core machine of the CI run that the README gives. Two changes to the first netlist made this affordable.

| netlist | 256 codes at tt | 256 codes at ff_cold |
|---|---|---|
| one device per switch finger, driver at 0.15 um | 19.2 s | not run |
| equal fingers as one device with `m` and `mult`, driver at 0.15 um | 9.9 s | 221 s |
| the same, driver and decoder at 0.18 um | not run | 19 s |

The figures are the analysis time that ngspice reported on 2026-12-24 for codes 0 to 255 of a copy of the bench in signoff's mode, without mismatch, each run beside one to four others. At ff_cold two 1/2 um inverters in series at 0.15 um, the leg switch's driver, do not converge from ngspice's junction start, so every point fell back to gmin stepping at about 400 iterations. At 0.18 um the same pair converges directly, and the sizing kept its pick with the driver and decoder at that length.
