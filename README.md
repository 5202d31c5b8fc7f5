# delrung

delrung sizes and compiles segmented resistor DACs on SKY130. The first product is a 12-bit voltage-output DAC (dac12): thermometer-decoded 2R legs for the upper bits, an R-2R ladder for the lower bits, transmission-gate leg switches on nfet_01v8 and pfet_01v8, and one unit poly resistor (res_high_po). A self-biased current reference with a mirror bank (ibias) sits beside it. The Rust program `delrung` writes the SPICE netlists and draws the Magic layouts of every cell from the design point in `design/dac12.toml`.

## Cells

| cell | contents | ports |
|---|---|---|
| unit_res | one unit resistor, res_high_po 1.41 um wide, as equal stripes in series inside a p+ tap ring | A, B, VSS |
| leg_switch | two transmission gates, to VREFH and to VREFL, driven by a local inverter pair | D, VREFH, VREFL, OUT, VDD, VSS |
| leg | two ringless unit cores in series inside one p+ tap ring, and the leg switch | D, VREFH, VREFL, TOP, VDD, VSS |
| dac12 | the whole DAC: thermometer legs, R-2R ladder, termination, dummies, leg switches and a static CMOS thermometer decoder (netlist only) | D[11:0], VREFH, VREFL, VOUT, VDD, VSS |
| ibias | beta multiplier in moderate inversion on res_generic_nd, start-up branch, four sinking and four sourcing 1 uA outputs (netlist only) | IBN[3:0], IBP[3:0], VDD, VSS |

`doc/cells.md` describes the cells with their figures, `doc/dac12.md` the whole DAC, its decoder and its linearity, settle and supply benches, `doc/shortform.md` the short form that the linearity and supply rows run, and `doc/bias.md` the bias block, its benches and the temperature study. dac12 and ibias are not drawn yet, so their rows hold their schematics. `signoff/pending` lists what is open.

## Own checks

| check | what it holds |
|---|---|
| `checks/guard_ring.py GDS --resistors VIEW` | one closed p+ tap ring, with closed li1 and metal1 and contacts of its own over it, that holds every poly resistor whole, heads included, in one hole, as many resistors as the tiler drew (`build/layout/CELL.resistors`; KLayout, on the GDS that Magic writes, `doc/cells.md`) |
| `build/layout/leg.wires` | every wire in series with a leg under 0.005 % of 2R, written by `delrung tile`, which fails over it |
| `tests/hand/leg_wire.py` | the tiler's wire from the lower unit to the switch against Magic's "rc" extraction, within 25 % |
| `tests/hand/leg_resistance.py` | the leg bench's 2R and both states at tt against 2R from the kit's sheet and head resistance, within 1 % |
| `tests/hand/switch_resistance.py` | the switch bench at tt and ss_cold against kit operating points of the single devices and their contacts, within 15 %; while signoff/pending lists its low-state miss, `--listed r_low_ohm:31` lets the low state stand up to 31 % above, and any other miss, a missing or garbled log or a failed ngspice run fails |
| `delrung linearity CURVE --limits FILE --against LOG` | the full-sweep linearity bench's tt curve read back: the same worst DNL and INL within 1e-3 LSB, at the same codes, as the bench printed, and within the dnl and inl rows |
| `delrung shortform linearity`, `supply` | the posts of the short-form benches: every check code's VOUT within 0.02 LSB of the rebuild, and the supply window within 1 % of it with its largest current off the window's edge; with `--wires REPORT` the shared rails and bus enter the fit and the rebuild, each wire's fitted scale within 1/10 to 10 of its report |
| `make wires` | the short form on stand-ins of the dac12 schematic with shared rails and bus (`tests/cases/wires`): every case passes with its report, the end-pinned 2 Ω case fails without it, rails reported at a quarter fit to a scale of 4 within 1 %, and at tt and ff_hot the rebuild is within 0.02 LSB of a full sweep of the same stand-in on every code and its leakage near the current drawn at code 0 |
| `make predictions` | full sweeps of the schematic with `signoff sim`, then the nodal solve against them at tt and ss_cold (INL within 0.002 LSB at every code), against mismatch sample 1 at tt rebuilt from its operating points (VOUT within 0.02 LSB), and against the supply sweep's worst current at ff_cold (1 %, and every code's current within 1 % of the worst), each log from its own corner, the short form's rebuild of the sign-off run against the full sweep at tt, ff_hot and in two samples (every code and the worst DNL and INL within 0.02 LSB), and the switch table's design point against the switch bench on signoff's extraction at tt and ss_hot (the wiring part within 10 %) |
| `tests/hand/mirror.py` | every ibias output's mean plus 3σ over the mirror bench's 40 samples at tt within the mirror_mc row's 3 % (signoff's row judges IBN0 alone), and IBN0's 3σ within 25 % of the hand figure from the kit's threshold mismatch, the units' areas and each unit's gm/Id from its own ngspice operating point |
| `make bias-study` | `delrung study bias`: the resistor screen, every candidate core at every corner, and the design's bias block; the report must equal `doc/bias_study.md`, the design must hold the pick, and the output units must run within 2 % of the sizing's gm/Id |
| `make planted` | a copy with deliberate test bugs must fail: the rebuild with thermometer leg 16 0.1 % high, the short form's check on this run's tt corner and first tt sample and on the end-pinned stand-in of `make wires` with its report; `predict current` with a unit of thermometer leg 1 doubled, against this run's supply sweep at ff_cold; ibias without its start-up branch, on the startup bench at tt from the zero-current state |
| `make characterise-linearity` | outside CI: the short form against the full sweep on every code, on the stand-in for the extracted dac12 at tt and ff_hot, then `make wires` on its own schematic runs (`doc/shortform.md`) |

## Ladder model

delrung holds the segmented network as unit resistors with a high-state and a low-state resistance for every leg switch, in voltage mode (dac12) and in current mode (the nonlinearity paper's DAC), for any split up to 16 bits. Every code is solved with each switch in its own state. In voltage mode the network may also carry the shared VREFH and VREFL rails and the VOUT bus of a wire report (`src/rails.rs`). The short form's rebuild solves that network, and `delrung predict` solves the same type, without wires until dac12 has a report. A 4+8 curve costs about 6,000 steps, and a Monte Carlo of 10,200 draws took about 0.6 s on one core (`doc/speed.md`).

| command | result |
|---|---|
| `delrung predict` | worst DNL and INL of every split from 2+10 to 5+7 by closed form, nodal solve and Monte Carlo, and the worst VREFH current with its code |
| `delrung predict curve`, `sample`, `current`, `switch` | dac12's nominal INL curve, one mismatch sample and its worst VREFH current at a corner, against the ngspice runs of the same schematic, and the switch table against the switch bench |
| `delrung study superposition` | the nonlinearity paper's single-deviation DNL cases by formula and by nodal solve |
| `delrung study thesis` | the thesis's Table 1 recomputed from 1000 batches of 100 draws, with each of its figures placed in our distribution |
| `delrung linearity FILE` | DNL and INL of a transfer curve written by ngspice's wrdata, against the endpoint and the best-fit line |
| `delrung netlist` | every cell's netlist, dac12 with its decoder for any split from 2+10 to 5+7 |
| `delrung shortform decks` | the short-form linearity and supply decks of the design (`make decks`) |
| `delrung bias decks` | ibias's mirror and tempco decks of the design (`make decks`) |
| `delrung study bias` | ibias's temperature study: the candidate resistors in ngspice, every core of the grid at every corner, the pick, and the design's own operating points (`doc/bias_study.md`) |
| `cargo bench --bench speed` | the 10,200-draw Monte Carlo of 4+8 against one ngspice sweep of the same ladder |

`doc/prediction.md` derives the closed form and gives the predictions and the superposition study, and `doc/thesis.md` gives the thesis study. `tests/ngspice.rs` sweeps the netlister's resistor-only deck of drawn ladders in ngspice and holds the solve to it at every code.

## Sizing

`delrung size` chooses the split, the unit resistor and the leg switch against the specification, sizes ibias's mirror units from the kit's threshold mismatch, and writes the design point `design/dac12.toml` and its report `doc/sizing.md`. It reads the kit's resistor and MOS numbers from the model files under `$PDK_ROOT` at run time, the switch figures from a table of ngspice runs, and its margins, budgets and search grid from `design/sizing.toml`. The current design point is 5+7 with units of 3 stripes of 280 um (194.4 kΩ at tt), a leg switch whose VREFH gate is a 28 um pfet and whose VREFL gate is a 7 um nfet, each with a 0.42 um partner, all at L = 0.18 um, and its driver and the decoder's gates at 1/2/0.18 um.

| command | result |
|---|---|
| `make size` | `delrung size`, from the committed switch table |
| `make switch-table` | `delrung characterise switch`: the leg switch drawn and extracted by Magic at every size of the grid, simulated at every corner, into `tests/fixtures/switch_table.toml` (521 s on four threads on 2026-12-24, beside a CI run) |
| `delrung kit` | the kit's sheet resistance, head, body, capacitance and mismatch of one segment at every corner |

`doc/sizing.md` explains the method, `doc/switch_table.md` the switch table, and `src/settle.rs` holds the settling model. `make test` reruns the sizing into `build/sizing/` and fails when it does not give the committed design point and report.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction and the specification's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Rust (cargo) | building delrung |
| Magic | drawing the layouts and writing GDS |
| netgen, KLayout | LVS and DRC, called by signoff |
| ngspice | benches and the hand checks |
| sky130A PDK | under `$PDK_ROOT` |
| make, python3 | the build and the hand checks |
| rsync, patch | the planted-bug copy of `make planted` |
| KLayout's Python module (klayout.db) | the guard-ring check |

## Use

    make          # every netlist and layout of the default design, in build/
    make size     # the design point and its report, from design/sizing.toml
    make test     # unit tests and model checks against ngspice, the sizing rerun, the guard-ring check, signoff run signoff/dac12.toml, hand checks, full sweeps and predictions, the stand-ins with shared wires, the bias study, the planted bugs

`delrung netlist` writes `build/netlist/CELL.spice` and `delrung tile` writes `build/layout/CELL.mag` and `CELL.gds` through Magic, with `CELL.resistors`, the number of poly resistors it drew, for the guard-ring check. Both take `--design FILE`. A design file with a missing key, a wrong type, an unknown kit or a value outside the range the tiler draws stops the tool with the key and the value, and nothing is written.

The specification is `signoff/dac12.limits.toml`, a locked copy that is never edited. `signoff/dac12.toml` adds the cells and benches.

## CI

`.ci/run` installs what is missing, runs `make test`, fails when `signoff run` fails, and prints `signoff/pending`.

On 2026-12-24 a run of `.ci/run` in a fresh clone of df940bb, with an empty HOME, took 14 min 1 s on an 8-core machine of this project, with the tools, the kit and cargo's crate cache already installed; the CI run of cfb6d63, with the full sweep in every row, had taken 44 min 33 s. In that run the build and unit tests took about 3 min, `signoff run` about 4 min (its spec check 197 s and the shifted-leg fault 50 s), `make predictions` 6.5 min, nearly all of it the six full sweeps side by side, and `make planted` 25 s. The CI run of 0a55bd2 (2026-12-25, the same way) took 13 min 13 s (`make test` 793 s); the repair of the own checks in it added no sign-off work. The CI run of 9784672 (2026-12-25, the same way) took 9 min 53 s (`make test` 593 s); it adds `make wires`, eleven stand-in runs with shared rails and bus beside `make predictions`, 680 s of thread time (`doc/shortform.md`). The CI run of 7989797 (2026-12-25, the same way) took 16 min 16 s (`make test` 975 s); it adds ibias's mirror, startup and tempco benches to `signoff run` (43 s of thread time, `doc/bias.md`) and `make bias-study`, which took 3 min 48 s on four threads beside `make wires` and `make predictions`, and slowed both. The CI run of cf60fb7 (2026-12-25, the same way) took 15 min 55 s (`make test` 955 s); the locked specification's mirror_mc row draws its 40 samples at all seven corners there, 280 mirror runs of 75 s thread time against 10 s for the 40 at tt.

| run | codes | time of one run (s) |
|---|---|---|
| full sweep of the schematic (`linearity_full`) | 4096 | 242 to 369 |
| short form at a corner (`linearity`) | 292 | 24 to 37 |
| short form in a sample (`linearity`) | 100 | 9 to 23 |
| short form of the supply (`supply`) | 36 + 16 | 5 to 8 |
| ibias mirror sample, startup corner, tempco corner (CI run of 7989797) | | 0.2 to 0.4, 3.6 to 5.7, 0.4 to 0.5 |

Each run holds one thread and these ran up to eight at once. The thread time of each bench over the run was 216 s for the linearity corners, 528 s for its 40 samples, 176 s for the fault's seven runs, 52 s for the supply, 611 s for the settle transients, 7 s for the leg and switch benches, and 1915 s for the full sweeps of `make predictions` (`doc/shortform.md`). Planned on two effective cores (review R8), the 58 thread-minutes of simulation come to about 29 minutes and the builds, tests, DRC, LVS and extraction to about 5 more, about 34 minutes in all; with the 11 thread-minutes of `make wires` (CI run of 9784672) about 40 minutes, and with the bias study's 5 thread-minutes (4 min 38 s of user time in a run of `make bias-study` alone at 7989797, 58 s on four threads) and the bias benches' 105 s (mirror samples at every corner, CI run of cf60fb7) about 44 minutes. That is an estimate from these runs' thread times, not a run on two cores. The short form of the extracted DAC is measured only on a stand-in so far: 358 s for a corner's 292 codes at tt, beside other runs (`doc/shortform.md`). The switch table is committed rather than built in CI, because its 693 entries (99 extracted sizes at 7 corners) took 521 s of Magic and ngspice runs on four threads.
