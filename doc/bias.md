# ibias, the bias block

ibias is a self-biased current reference with a bank of four sinking and four sourcing outputs, for the DAC's output buffer of a later release. Its core is a beta multiplier: an NMOS diode (M1) and a partner of eight devices of the same size (M2) share their gate line VGN, the partner's sources sit on a res_generic_nd resistor, and a PMOS mirror (M3 into M4) closes the loop. The resistor then carries n·UT·ln(8)/R in weak inversion, and a little less than that in the moderate inversion the core runs at. `delrung netlist` writes the cell from the `[bias]` table of `design/dac12.toml`, and it is not drawn yet.

| port | direction | description |
|---|---|---|
| IBN[3:0] | output | sinking bias currents, 1 uA each |
| IBP[3:0] | output | sourcing bias currents, 1 uA each |
| VDD, VSS | supply | 1.8 V and ground |

Every output's ratio is defined against the current in the resistor branch, 2 uA at tt, so each output is half of it. The core's PMOS diode M3 is two mirror units, and every IBP output is one unit on the same gate line VGP, so IBP is one PMOS stage from the resistor. The core's NMOS diode runs in moderate inversion (gm/Id near 16 /V), where its threshold error would count more than a strong-inversion device's (review V3). IBN therefore mirrors an NMOS diode of its own, M6, fed by one more PMOS unit, M5, and is two stages from the resistor (review S2). Every unit carries one output's current.

| device | nets (D G S) | size (um) | count |
|---|---|---|---|
| M1, the core's NMOS diode | VGN VGN VSS | 1.7 / 1 | 1 |
| M2, its partner | VGP VGN VR | 1.7 / 1 | 8 |
| R, res_generic_nd | VR to VSS | 1 by 371 | 1 |
| M3, the core's PMOS diode | VGP VGP VDD | 8.72 / 16 | 2 |
| M4, its copy into M1 | VGN VGP VDD | 8.72 / 16 | 2 |
| M5, the feed of M6 | VND VGP VDD | 8.72 / 16 | 1 |
| M6, IBN's NMOS diode | VND VND VSS | 6.19 / 20 | 1 |
| IBN outputs | IBNk VND VSS | 6.19 / 20 | 4 |
| IBP outputs | IBPk VGP VDD | 8.72 / 16 | 4 |
| start-up, MS1 to MS5 | see below | 0.42 to 1 | 5 |

The core is not cascoded. At ss_cold a PMOS unit needs about 1.3 V of gate-source voltage at 1 uA, which leaves the partner 0.181 V of drain-source voltage at 1.62 V, 0.133 V above its saturation voltage (review R9; `doc/bias_study.md` in the CI run of 7989797).

## Start-up

After a ramp from 0 V, with no current in the loop yet, VGP rests at VDD and VGN at VSS. MS1, an NMOS from the sense node SU to VGN with its gate on VGP, then holds SU low, and an inverter (MS3, MS4) turns on MS5, which pulls VGP down. The core PMOS conduct at once, M4 charges VGN and the loop runs. MS2, a small PMOS on VGP, lifts SU as soon as the core PMOS conduct, so MS5 turns off again. Once the loop runs, VGP sits at most about 0.2 V above VGN (ff_cold), MS1 is off and SU rests at VDD with no load, so the branch carries only leakage: 1.9 pA of channel current at tt and 25 pA at ff_hot (`doc/bias_study.md`, in the CI run of 7989797), which a second simulation of the branch alone at the same gate voltages gives within 0.1 % (`tests/bias.rs`).

The branch fires only while VGP sits a threshold above VGN. A dip of VDD to about half its value at the cold corners leaves the loop without current but with VGN charged and VGP below VDD. MS1 then stays off, and the loop comes back only through leakage, long after the startup row's 100 us (failing; no row of the specification holds a dip).

A first start-up, a device from VDD into VGN with its gate on VGP, stopped injecting while VGP was still a threshold above VGN, and at ss_cold the core then crept up from nanoamps through about 9 pF of PMOS gates. It had not started after 200 us in ngspice runs of that trial netlist on 2026-12-25, which the project does not keep (review B2).

## Temperature study

In strong inversion the core's current goes as 1/(µ·R²) and in weak inversion as T/R, so the resistor's temperature coefficient and the core's inversion level together set the spread from -40 to 125 °C. `delrung study bias` first runs each candidate resistor alone in ngspice. res_generic_pd and res_iso_pw read values that ngspice resolves only in coarse steps (8.75 % apart at 50 and 73 mV for res_generic_pd, and up to 21 % from one degree to the next for res_iso_pw), so they are dropped (review B1). The study then takes every core of the grid (M1 from 0.84 to 20 um wide at 1 um, a partner of 4 or 8, and res_generic_nd, res_high_po or a series mix with a quarter of high_po), scales its resistor to 2 uA at tt, and sweeps it from -40 to 125 °C at every corner.

The figures of this section are from `make bias-study` in the CI run of 7989797. The high_po mixes only lower the resistor's coefficient (0.5e-3 /K against res_generic_nd's 1.4e-3 /K), and both widen the spread. With res_generic_nd the spread falls as the core moves from weak into moderate inversion, down to a width of 1.25 to 1.7 um, and rises again below that at the cold corners. The pick is the least worst spread among the cores whose predicted 3σ on IBN at tt is within the mirror row's 3 % (the outputs' mean error is not counted) and that keep 50 mV of headroom at every corner:

| core and resistor | spread at tt (%) | worst spread (%) | headroom (V) | IBN, predicted 3σ (%) |
|---|---|---|---|---|
| 1.7/1 x8, res_generic_nd 1 by 371 um (pick) | +6.77 / -5.74 | 7.60 (ff_hot) | 0.133 (ss_cold) | 2.10 |
| 1.25/1 x8, res_generic_nd | +5.42 / -6.56 | 7.95 (ss_cold) | 0.123 | 2.10 |
| 20/1 x8, res_generic_nd (weak inversion) | +14.36 / -10.90 | 15.06 (ss_hot) | 0.176 | 2.10 |
| 1.7/1 x8, nd with a quarter of high_po | +9.14 / -7.69 | 10.01 (ss_hot) | 0.136 | 2.10 |
| 1.7/1 x8, res_high_po | +16.36 / -12.84 | 17.09 (ss_cold) | 0.141 | 2.10 |

`doc/bias_study.md` holds every candidate, written by `make bias-study` (`delrung study bias --design design/dac12.toml --spec signoff/dac12.limits.toml`), which `make test` reruns against the committed report. The study also fails when the design file does not hold its pick, or when the output units run at gm/Id figures more than 2 % from those the sizing took.

## Mirror sizing

Mismatch in the kit's combined model set is a threshold shift alone (delvto): 3.356 mV·um for nfet_01v8 and 5.856 mV·um for pfet_01v8, and the current factor carries none. A unit's current then moves by gm/Id times its threshold shift. IBN adds its PMOS stage (M5 against the two units of M3) and its NMOS stage (an output against M6), IBP has the PMOS stage alone. `delrung size` takes the narrowest unit of each kind that keeps IBN at 2.1 % (3σ) with the sizing's gm/Id, the stages sharing it evenly (`doc/sizing.md`). The lengths stand at the kit's 20 um bins (16 um for the PMOS), and near that limit a wider unit at the same length runs at a higher gm/Id and gains little.

| output | predicted 3σ (%) | bench 3σ, 40 samples at tt (%) | bench mean at tt (%) | mean plus 3σ at tt (%) |
|---|---|---|---|---|
| IBN3 | 2.10 | 2.00 | +0.50 | 2.50 |
| IBN2 | 2.10 | 2.03 | +0.35 | 2.38 |
| IBN1 | 2.10 | 1.77 | +0.37 | 2.14 |
| IBN0 | 2.10 | 2.09 | +0.50 | 2.59 |
| IBP3 | 1.48 | 1.61 | -0.67 | 2.28 |
| IBP2 | 1.48 | 1.66 | -0.74 | 2.40 |
| IBP1 | 1.48 | 1.71 | -0.75 | 2.46 |
| IBP0 | 1.48 | 1.33 | -0.70 | 2.03 |

The prediction takes the gm/Id of `doc/bias_study.md` at tt (8.09 and 8.12 /V for the PMOS diode and an IBP output, 11.70 and 11.67 /V for the NMOS diode and an IBN output), and `tests/hand/mirror.py` checks IBN0 by hand from the kit's coefficients, the units' areas and gm/Id from an ngspice operating point of each unit alone (2.10 % by hand at gm/Id 8.10 and 11.69 /V against 2.09 % over the 40 samples in the CI run of 7989797). The mean errors come from the drain voltages: an IBN output sits at 0.9 V against its diode's 0.69 V, and an IBP output at 0.9 V of source-drain voltage against its diode's 1.27 V (an operating point of that CI run's mirror deck at tt with the mismatch switch off, run on its own on 2026-12-25). At ff_cold and ss_cold these mean errors grow, and the row is missed there (failing). signoff's figures for the row are the mean plus and minus 3σ at every corner, and it takes one value a sample, so the bench prints IBN0's error as the row's figure and every output under its own name (`delrung:tool:mirror_outputs` in `signoff/pending`).

## Benches

Each bench holds every output at mid-supply. The resistor current is the voltage on VR over a copy of the core resistor in the bench, which is exact because the kit gives res_generic_nd no mismatch; the generator refuses a resistor that has one. `make decks` writes the mirror and tempco decks from the design, and the startup deck is written by hand.

| bench | what it prints | rows |
|---|---|---|
| `benches/mirror.sp` | each output's error against half the resistor current, in percent of its design current | mirror_mc (IBN0) |
| `benches/startup.sp` | the last time the resistor current is more than 5 % from its operating value, for a 10 us ramp from 0 V and from the zero-current state with VGP at VDD and VGN at VSS; the partner's drain-source voltage | startup |
| `benches/tempco.sp` | each output's largest deviation from its 27 °C value over -40 to 125 °C, from one sweep at each corner | bias_temp_stretch |
| `benches/supply.sp` | ibias's supply current beside the DAC, added to the largest VREFH current | supply |

## Results

From the CI run of 7989797 (2026-12-25), on the ibias schematic; the mirror table above comes from the same run.

| row | limit | figure | where |
|---|---|---|---|
| mirror_mc | 3 % | 2.59 % at tt; missed at ff_cold and ss_cold (failing) | IBN0, mean plus 3σ of 40 samples at tt; at ff_cold +3.57 % and at ss_cold -3.03 % (mean ± 3σ, CI run of cf60fb7) |
| startup | 100 us | 21.1 us | fs, the ramp; from the zero-current state with VGP at VDD and VGN at VSS 1.48 us at most (ss_hot) |
| bias_temp_stretch (stretch) | 15 % | 8.04 % | the IBP outputs at ff_hot (IBN 8.00 %) |
| supply | 100 uA | 67.51 uA | ff_cold, with 9.24 uA of ibias |

| corner | resistor current at 27 °C (uA) | ibias supply current (uA) | startup, ramp / held (us) | largest spread (%) |
|---|---|---|---|---|
| tt | 2.0019 | 8.966 | 12.54 / 1.43 | 7.13 |
| ss_hot | 1.8473 | 8.897 | 10.97 / 1.48 | 7.89 |
| ff_cold | 2.1806 | 9.245 | 10.26 / 1.41 | 6.54 |
| ss_cold | 2.3428 | 9.726 | 11.77 / 0.073 | 7.52 |
| ff_hot | 1.6565 | 7.993 | 12.29 / 1.48 | 8.04 |
| sf | 2.0001 | 8.955 | 10.51 / 1.38 | 7.15 |
| fs | 2.0040 | 8.980 | 21.10 / 1.41 | 7.10 |

The study's own runs agree with the benches of the same netlist in that CI run: ibias's supply current at ff_cold is 9.245 uA in both, the partner's drain-source voltage at ss_cold 0.1810 V in both, and at tt the study's resistor current moves by +6.77 % and -5.74 % where the tempco bench's IBN0 moves by +7.01 % and -5.95 %. The bench times of that run were 10 s of thread time for the 40 mirror samples, 30 s for the seven startup runs and 3 s for the tempco runs. With mirror_mc's samples drawn at every corner, the CI run of cf60fb7 took 75 s for the 280 mirror samples.

Not done yet: the layout of ibias, the outputs' compliance ranges for the datasheet, and the extracted rows.
