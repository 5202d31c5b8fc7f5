# Leg switch table

The sizing step picks the leg switch from a table of ngspice figures rather than from formulas. `delrung characterise switch` simulates the schematic leg_switch, exactly as `delrung netlist` writes it, at every size of a grid and every corner of the specification, and writes the table to build/sizing/switch_table.toml:

```
delrung characterise switch --threads 3
```

The kit and the driver sizes come from the design point (`--design`, default design/dac12.toml) and the corners from the specification (`--spec`, default signoff/dac12.limits.toml). Each ngspice run holds six sizes at one corner and sits in its own folder under build/sizing/switch.

## Grid

Both gates of a leg use the same W/L, so a size is an nfet width, a pfet width and one length. The default grid has 480 sizes.

| axis | values (um) |
|---|---|
| nfet W | 1, 2, 3, 4, 5, 6, 8, 10, 12, 16 |
| pfet W | 4, 6, 8, 10, 12, 14, 16, 17.5, 20, 24, 28, 32 |
| L | 0.18, 0.25, 0.35, 0.5 |

Nothing shorter than 0.18 um is offered, because every switch device leaks from VREFH at ff_hot in one state or the other (review R6). The grid is checked against the widths, lengths and 0.005 um grid that the design file allows.

## Figures

| field | meaning |
|---|---|
| r_high_ohm, r_low_ohm | on-resistance in each state, from loads of 1 uA and 3 uA as in the switch bench |
| leak_high_a, leak_low_a | current drawn from VREFH with OUT unloaded |
| dr_high_dvth_n, dr_high_dvth_p | change of r_high_ohm per volt of threshold shift of the VREFH gate's nfet and pfet |
| dr_low_dvth_n, dr_low_dvth_p | the same for r_low_ohm and the VREFL gate |

The resistance is taken from the difference of the two loads, so the off gate's leakage cancels. In the low state the leakage flows through the off VREFH gate, and in the high state through the on VREFH gate into the off VREFL gate. It is the whole VREFH current of the leg, so it also holds the VREFH gate's own junctions.

A positive threshold shift raises the magnitude of the threshold, so it weakens the device and raises the resistance. Note that at a rail only one device of the on gate conducts, the pfet at VREFH and the nfet at VREFL, because the other one sees no gate drive. dr_high_dvth_n and dr_low_dvth_p are therefore zero to within the runs' tolerance (never more than 0.04 % of the conducting device's figure over the whole table).

The sensitivities move the threshold the way the kit's mismatch model does, through the device's delvto. Each run repeats its operating point with the kit's process parameter sw_vth0_..._mc (zero at every corner) at ±5 mV for one device type. The kit scales that parameter by a factor of the device size (about 1.5 for a 4/0.18 um nfet and 2.0 for a 17.5/0.18 um pfet), so each run reads back the delvto that every device received and divides by it. We do not move the gate instead. In the kit's BSIM4 cards the mobility degradation depends on the threshold as well as on the gate overdrive, so a gate step stands for only part of a threshold shift. At tt, 4/17.5/0.18 um, a gate step gives 118 Ω/V for the low state's nfet and 152 Ω/V for the high state's pfet, against 206 and 218 Ω/V for a threshold shift.

The runs lower gmin to 1e-15 S and tighten the tolerances (reltol 1e-7, vntol 1e-10 V, abstol 1e-15 A). The default gmin puts 1.8 pA across every reverse-biased junction, which is more than the true leakage at tt and at the cold corners. The default tolerances leave the resistance up to 0.03 % off, as large as the smallest threshold steps. A leakage that flows into VREFH by more than 1e-14 A is refused.

## The design point

The figures of 4/17.5/0.18 um from the run above:

| corner | high state (Ω) | low state (Ω) | leakage high (A) | leakage low (A) | dR high / dVth p (Ω/V) | dR low / dVth n (Ω/V) |
|---|---|---|---|---|---|---|
| tt | 219.9 | 222.7 | 2.28e-12 | 2.25e-12 | 218.1 | 206.0 |
| ss_hot | 281.2 | 379.5 | 3.32e-10 | 3.32e-10 | 286.3 | 428.3 |
| ff_cold | 175.0 | 151.5 | 5.7e-14 | 3.3e-14 | 166.6 | 113.0 |
| ss_cold | 273.9 | 201.6 | 3.5e-14 | 1.2e-14 | 392.4 | 219.4 |
| ff_hot | 236.0 | 294.6 | 1.39e-8 | 1.39e-8 | 203.1 | 308.7 |
| sf | 237.6 | 214.8 | 2.61e-12 | 2.58e-12 | 264.9 | 190.3 |
| fs | 205.4 | 231.3 | 1.08e-11 | 1.08e-11 | 181.1 | 223.6 |

The schematic figures are 37 to 79 Ω below the extracted ones on the leg_switch page (doc/cells.md), and their high-low difference is up to 30 Ω away from the extracted one (ss_hot, -98.3 Ω against -68.5 Ω). The drawn cell adds diffusion contact resistance and splits the pfet into fingers of at most 4 um, while the schematic has one device of the full width. The sizing step must allow for both before it holds the difference against its budget. The largest leakage of the grid at ff_hot is 25 nA, for 16/32/0.18 um.

The whole grid (3360 entries) took 1236 s with three threads, on an 8-core virtual machine (`nproc` gives 8, /proc/cpuinfo names the CPU "AMD EPYC") with other builds running. Each ngspice run needed about 320 MB.

## Checks

`cargo test --release --test switches` characterises four sizes (2 and 4 um nfet, 8.75 and 17.5 um pfet, L = 0.18 um) at tt, ss_cold and ff_hot and compares them with second computations.

| check | result on the machine above |
|---|---|
| r_high and r_low of 4/17.5/0.18 at tt and ss_cold against benches/switch.sp with the same model header, within 0.5 % | equal to the bench's six printed digits |
| high above low at ss_cold by more than 50 Ω, in the table and in the bench | 72.2 Ω in both |
| leakage at ff_hot against one off nfet and one off pfet at VDS = VDD, within 20 % | within 0.01 % for both sizes and both states |
| leakage of 4/17.5 against 2/8.75 at ff_hot, between 1.6 and 2.4 times | 1.895 times in both states |
| dr_low_dvth_n and dr_high_dvth_p at tt against a single device whose delvto is moved by ±4 mV, within 20 % | 206.02 against 206.02 Ω/V, 218.07 against 218.04 Ω/V |

The last test also computes the gate-step estimate gm/(gds·I) of each conducting device and checks that it lies between 0.4 and 1 times the table's figure, which shows the mobility term above. The file tests check a round trip through write and read, a garbled table, one with a missing field, one with a missing corner, non-finite and non-positive values, entries off the grid or repeated, and lookups outside the table.
