# Leg switch table

The sizing step picks the leg switch from a table of ngspice figures rather than from formulas. `delrung characterise switch` draws the leg_switch at every size of the sizing grid with the tiler, extracts it with Magic's full resistance network (the settings of an "rc" extraction with every resistor kept), and simulates the extracted cell at every corner of the specification. The table therefore holds the drawn cell's wiring, as signoff will simulate it. It is committed as a generated file, because the whole grid takes minutes of Magic and ngspice time:

    make switch-table     # delrung characterise switch --out tests/fixtures/switch_table.toml --threads 7

The grid and the driver come from design/sizing.toml and the corners from the specification it names. Each size is drawn and extracted in its own folder under build/sizing/switch/cells, and each ngspice run holds two sizes at one corner in its own folder under build/sizing/switch. `tests/switch_table.rs` checks in every CI run that the table covers the grid, that it reads back exactly as its writer writes it, and that a fresh characterisation of the design point's switch at every corner gives the same figures.

## Grid

With VREFH at VDD and VREFL at 0 V only the VREFH gate's pfet and the VREFL gate's nfet conduct. A size is therefore the width of these two, the width of their two partners (the VREFH gate's nfet and the VREFL gate's pfet), and one length.

| axis | values (um) |
|---|---|
| nfet W, VREFL gate | 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16 |
| pfet W, VREFH gate | 4, 8, 12, 16, 17.5, 20, 24, 28, 32 |
| partners | 0.42 |
| L | 0.18 |

The partners are 0.42 um, the narrowest the tiler draws, and the sizing checks that this still keeps the range of VREFH that they are there for (doc/sizing.md).

Every switch device leaks from VREFH at ff_hot in one state or the other (review R6), so nothing shorter than 0.18 um is offered. At 0.18 um the whole design point leaks 0.88 uA at ff_hot (doc/sizing.md), and a longer device would only add resistance. Widths stop at 32 um, the widest the tiler draws.

## Figures

| field | meaning |
|---|---|
| r_high_ohm, r_low_ohm | on-resistance in each state, from loads of 1 uA and 3 uA as in the switch bench |
| r_high_floor_ohm | the high state with VREFH at vrefh_floor_v (1.5 V) instead of VDD |
| leak_high_a, leak_low_a | current drawn from VREFH with OUT unloaded |
| dr_high_dvth_n, dr_high_dvth_p | change of r_high_ohm per volt of threshold shift of the VREFH gate's nfet and pfet |
| dr_low_dvth_n, dr_low_dvth_p | the same for r_low_ohm and the VREFL gate |

The resistance is taken from the difference of the two loads, so the off gate's leakage cancels. In the low state the leakage flows through the off VREFH gate, and in the high state through the on VREFH gate into the off VREFL gate.

The extracted cell has one device per drawn finger (at most 4 um). This matters for leakage. In ngspice's default mode the kit's pfet_01v8 at L = 0.18 um leaked about 5 nA per device at ff_hot almost whatever its width, so five 3.5 um fingers leaked about twice what one 17.5 um device does (review K1). In the HSPICE mode of the table the low-state leakage of the 4/17.5 um switch is 1.12 times that of the 2/8.75 um one, as its off devices alone give (`tests/switches.rs`).

A positive threshold shift raises the magnitude of the threshold, so it weakens the device and raises the resistance. At a rail only one device of the on gate conducts (the pfet at VREFH, the nfet at VREFL), so dr_high_dvth_n and dr_low_dvth_p are close to zero. The sensitivities move the kit's own process threshold parameter sw_vth0_..._mc (zero at every corner) by ±5 mV for one device type and read back the delvto each device received. We do not step the gate instead. In the kit's BSIM4 cards the mobility depends on the threshold as well as on the overdrive, and at tt a gate step gives 118 and 152 Ω/V for the 4/17.5 um switch against 206 and 218 Ω/V for a true threshold shift. The sizing multiplies each figure by the threshold sigma of the fingers together.

The runs use ngspice's HSPICE mode (a .spiceinit with `set ngbehavior=hsa` in each run folder), the mode in which signoff runs its benches. The mode matters on the extracted cell: at ss_hot the design point's low state is 257.6 Ω in it and 266.0 Ω in ngspice's default mode, while signoff's own bench gives 257.8 Ω. The runs lower gmin to 1e-15 S and tighten the tolerances (reltol 1e-7, vntol 1e-10 V, abstol 1e-12 A). The default gmin puts 1.8 pA across every reverse-biased junction, and the default tolerances leave the resistance up to 0.03 % off. The extracted cell's via arrays hold resistors of a few milliohm, where the last bit of a node voltage is worth about 1e-13 A, so with abstol at 1e-15 A the first operating point did not converge. At 1e-12 A the leakages at tt and the cold corners, a few pA and less, are at the runs' resolution. Only ff_hot, where a leg of the design point leaks 3 nA in the high state and 22 nA in the low state, counts in the sizing.

## The design point

The figures of the design point's switch (7 um VREFL nfet, 28 um VREFH pfet, 0.42 um partners, L = 0.18 um) from the committed table:

| corner | high state (Ω) | low state (Ω) | high state, VREFH 1.5 V (Ω) | leakage high (A) | leakage low (A) | dR high / dVth p (Ω/V) | dR low / dVth n (Ω/V) |
|---|---|---|---|---|---|---|---|
| tt | 172.4 | 181.5 | 236.2 | 2.1e-12 | 5.5e-12 | 136.0 | 123.8 |
| ss_hot | 210.7 | 257.6 | 239.2 | 3.9e-10 | 1.6e-09 | 175.2 | 234.3 |
| ff_cold | 142.3 | 136.3 | 224.5 | 2.8e-14 | -8.5e-14 | 100.1 | 62.2 |
| ss_cold | 210.0 | 175.5 | 255.4 | -1.7e-13 | -5.7e-14 | 256.7 | 141.2 |
| ff_hot | 182.8 | 231.7 | 204.2 | 3.1e-09 | 2.2e-08 | 126.0 | 196.9 |
| sf | 184.2 | 176.6 | 264.4 | 3.0e-12 | 6.0e-13 | 167.0 | 114.2 |
| fs | 162.7 | 186.7 | 215.3 | 5.1e-11 | 4.8e-11 | 111.8 | 134.7 |

These figures hold the drawn cell's wiring and Magic's extraction faults (review K3). The leakages at tt and the cold corners are at the runs' resolution of about 1 pA.

The table was written by `delrung characterise switch --threads 4` on 2026-12-24 on an 8-core machine of this project that was also running a CI run: 99 sizes drawn, extracted and simulated at 7 corners in 521 s. An earlier run on seven threads of an idle machine took 360 s.

## Checks

`cargo test --release --test switches` characterises four sizes (2 and 4 um nfet, 8.75 and 17.5 um pfet, 0.42 um partners, L = 0.18 um) at tt, ss_cold and ff_hot and compares them with second computations. `make predictions` holds the design point's entry at tt and ss_hot to the switch bench on signoff's own extraction of the drawn cell: the part of each state above the schematic may differ by 10 %.

| check | bound |
|---|---|
| r_high and r_low of 4/17.5/0.42/0.18 at tt and ss_cold against benches/switch.sp on the same extracted cell with the same model header | 0.5 % |
| r_high_floor of 4/17.5/0.42/0.18 at tt against benches/switch.sp with VREFH at 1.5 V, on the same cell | 0.5 % |
| floor state above the high state, in every entry of the four sizes and of the committed table | strictly |
| high above low at ss_cold, in the table and in the bench | 50 Ω |
| leakage of each state at ff_hot against the off gate's devices, the same fingers at VDS = VDD | 20 % |
| low-state leakage of 4/17.5 against 2/8.75 at ff_hot against the ratio of their off devices, the two unequal | 10 % |
| dr_low_dvth_n and dr_high_dvth_p at tt against a single device whose delvto is moved by ±4 mV | 20 % |

The file tests check a round trip through write and read, a garbled table, one with a missing field, one with a missing corner, non-finite and non-positive values, entries off the grid or repeated, and lookups outside the table.
