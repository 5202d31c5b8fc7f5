# Linearity prediction

delrung predicts the DNL and INL of a split in three ways. The closed form in `src/analytic.rs` gives the standard deviation of DNL and INL at every code to first order in the unit mismatch, with ideal switches. The nodal solve in `src/ladder.rs` gives the exact curve of one network, including switch resistance in each state. The Monte Carlo in `src/montecarlo.rs` draws every unit and runs the nodal solve on each draw. `delrung predict` prints all three for the 12-bit splits, and `delrung study superposition` holds the nonlinearity paper's single-deviation formulas against the nodal solve.

All figures use the endpoint line, so DNL and INL are in LSB of the line through codes 0 and 2^B - 1, with B = M + N.

## First-order spread

With ideal switches the network does not change with the code. The voltage-mode output is then each high leg's share of the output conductance, and by reciprocity the current-mode output takes the same share of the reference current, so both modes give the same normalised curve. We derive in current mode, where the top node sits at VREF and every leg ends at the output potential.

Every unit deviates by a relative amount with standard deviation σ, independently. A leg's relative deviation is the mean of its two units, so its variance is σ²/2. A rung's variance is σ².

### Weights

Thermometer leg k carries 2^N (1 - t_k) LSB, where t_k is its deviation.

In the ladder, let d_i be the relative deviation of the resistance below node i (nominally 2R), b_i that of bit i's leg, r_i that of rung i (node i to node i + 1) and x that of the termination. A parallel pair of equal resistors deviates by the mean of the two, so

    d_0 = x
    d_i = r_(i-1)/2 + (b_(i-1) + d_(i-1))/4,    i = 1 .. N

and d_N is the ladder seen from the top node. At node i the current divides between bit i's leg and the rest in the ratio of their resistances. With c_i the relative deviation of the current into node i,

    c_(N-1) = -d_N
    c_(i-1) = c_i + (b_i - d_i)/2
    weight of bit i = 2^i (1 + c_i + (d_i - b_i)/2)

A common factor on every weight (the reference current, the total conductance) cancels in the endpoint line and is left out.

### Endpoint line

Let w_l be the weight of switched leg l, h_l(c) be 1 when leg l is high at code c, and F = 2^B - 1. Code 0 has no high leg, so the offset is zero, and the endpoint line removes the gain:

    INL(c) = sum over l of δw_l (h_l(c) - c/F)
    DNL(c) = INL(c) - INL(c - 1)

The termination is never high and drops out. Each INL(c) and DNL(c) is a linear sum of the leg and rung deviations, and its variance is the sum of each coefficient squared times that deviation's variance. For the thermometer legs the sum closes, with u = c >> N and T = 2^M - 1:

    var INL(c), legs = 2^(2N) σ²/2 · (u (1 - c/F)² + (T - u)(c/F)²)
    var DNL(c), legs = 2^(2N) σ²/2 · ((1 - 1/F)² + (T - 1)/F²)    at a carry (c a multiple of 2^N)
                     = 2^(2N) σ²/2 · T/F²                        elsewhere

The ladder's 2N + 1 deviations are summed term by term, and the ladder part of code c depends only on its lower code. `analytic::Spread` returns σ(INL) and σ(DNL) at every code and their largest values.

Two shortcuts follow for long ladders. The variance of d_N settles at 0.3σ², because var d_i = σ²/4 + σ²/32 + var d_(i-1)/16. Every R-matrix carry is one thermometer leg less the whole ladder, so every carry has the same σ(DNL), close to 2^N σ sqrt(1/2 + 0.3). INL peaks just below the middle code, where σ(INL) is close to 2^N σ sqrt(T/8 + 0.3/4).

### Worked figure: 4+8 at σ = 0.05 %

Here 2^N σ = 256 × 0.0005 = 0.128 LSB.

| figure | shortcut | `analytic::Spread` | Monte Carlo, 4000 draws |
|---|---|---|---|
| σ(DNL) at every carry | 0.128 × sqrt(0.8) = 0.1145 | 0.1143 (first at 0x100) | 0.1121 |
| σ(INL), largest | 0.128 × sqrt(15/8 + 0.075) = 0.1787 | 0.1787 at 0x7FF | 0.1790 |

For 5+7 the tool gives σ(DNL) 0.0571 at 0x80 against 0.0581 by Monte Carlo, and σ(INL) 0.1272 at 0x7FF against 0.1256. The Monte Carlo column is from `cargo test --release --test analytic -- --nocapture` (tests spread_against_monte_carlo_4_8 and _5_7, seed 20531), on the machine of the predict tables below. Those tests hold the two within 10 %, and a relative error of about 1.1 % is expected from 4000 draws. A second test solves a 1+1 network exactly, one unit deviation at a time, and checks σ(INL(1)) = sqrt(4/9 × 1.0625) σ.

Each extra thermometer bit halves 2^N and doubles T, so the largest σ(INL) falls by about 1/sqrt(2) per bit (0.179 to 0.127 LSB from 4+8 to 5+7), while σ(DNL) at the carries halves.

### Worst over codes

The worst |DNL| or |INL| of a draw is the largest of many correlated normal values, and we give two bounds on its percentiles rather than a single expected value. The code of largest σ alone gives the lower bound, because the worst is never below it: the p-th percentile is at least z·σ_max, with P(|Z| > z) = 1 - p/100 for a standard normal Z. The union bound gives the upper: the p-th percentile is at most the t for which the sum over all codes of P(|X_c| > t) is 1 - p/100. Both hold for any correlation between codes, to first order.

For DNL the worst codes are the carries. They share only the ladder's part of their variance (about 3/8), so they seldom exceed a high threshold together, and the upper bound lies close to the Monte Carlo 99th percentile. For INL the codes are strongly correlated and the interval is wide. In the first run below, the INL Monte Carlo median lies between 1.4 and 1.6 σ_max and the 99th percentile between 3.0 and 3.2 σ_max, which is an observation of these runs and not a bound.

## Switch resistance

When every leg has the same switch resistance s in both states, the ladder's input settles at 2R + s/3 while each thermometer leg is 2R + s. The ladder then carries s/(3R) too much, and every carry has a DNL of -2^N s/(3R) (`analytic::switch_carry_dnl`). At R = 280 kΩ and s = 348.1 Ω that is -0.106 LSB for 4+8, and the nodal solve gives -0.104 LSB at 0xC00 (`delrung predict --draws 1 --switch-high-ohm 348.1 --switch-low-ohm 348.1`). The difference between the two states adds the bow. With the ss_cold figures of the switch bench (348.1 Ω high, 268.9 Ω low, in doc/cells.md) the nominal 4+8 network shows -0.103 LSB of DNL at 0x100 and -0.188 LSB of INL at 0x900, as in the second predict table below.

## Single-deviation formulas

The nonlinearity paper (section II, equations 4 to 6) gives the DNL that one resistor deviation of Δ percent causes in its 14-bit current-output DAC, a 3-bit R matrix over an 11-bit R-2R ladder. L is the ladder's resolution, shunt k counts R-2R shunts from the top of the ladder (shunt k is ladder bit L - k), R_e,k is the equivalent resistance below shunt k, and s indexes a higher shunt.

| equation | codes | DNL (LSB) |
|---|---|---|
| 4, R-matrix leg k | k·2^L | -Δ_k · 2^L / 100 |
| 5, shunt k | 2^(L-k) + n·2^(L-k+1) | (Δ_e,k - Δ_p,k) · 2^(L-k) / 100 |
| 6, shunt s above shunt k | 2^(L-s) + n·2^(L-s+1), and n·2^L for s = 0 | (Δ_e,k + Δ_p,k) · 2^(L-2k+s) / 100 |

The paper writes equation 4 with 2^(N-M), where N is the whole DAC's resolution, which is 2^L. The text of equation 6 gives its code set as 2^(L-2k+s) + n·2^(L-2k+s+1), which does not fit the paper's own figures: bit 10 would need s = 3 and give 1.024 LSB instead of 0.256. We take the set as the codes where shunt s switches on, with s = 0 for the R-matrix codes, and keep the printed value. The paper's figures then follow: -0.512 LSB on 2^9 + n·2^10, +0.256 on bit 10's codes (s = 1) and +0.128 on the R-matrix codes (s = 0).

The study below runs the paper's case, the paper's two correction steps and one R-matrix leg. R_e,2 is raised by 0.1 % through rung 8, the rung below bit 9, at +0.2 %. In the third case, shunt 1 takes the 0.05 % by which R_e,1 rose, (Δ_p,2 + Δ_e,2)/4, and the formula rows follow the deviations at each shunt.

`delrung study superposition`, current mode, ideal switches, every code of each set:

| case | codes | equation | count | formula | nodal | error |
|---|---|---|---|---|---|---|
| shunt 2 (bit 9) +0.1 % | 2^9+n·2^10 | 5 | 16 | -0.5120 | -0.5113 | 0.0007 |
| | 2^10+n·2^11 | 6, s=1 | 8 | +0.2560 | +0.2561 | 0.0001 |
| | n·2^11 | 6, s=0 | 7 | +0.1280 | +0.1282 | 0.0002 |
| | other | none | 16352 | 0 | +0.0003 | 0.0003 |
| shunt 2 and R_e,2 +0.1 % | 2^9+n·2^10 | 5 | 16 | 0 | -0.0004 | 0.0004 |
| | 2^10+n·2^11 | 6, s=1 | 8 | +0.5120 | +0.5115 | 0.0005 |
| | n·2^11 | 6, s=0 | 7 | +0.2560 | +0.2555 | 0.0005 |
| | other | none | 16352 | 0 | -0.0004 | 0.0004 |
| as above, shunt 1 +0.05 % | 2^9+n·2^10 | 5, k=2 | 16 | 0 | -0.0002 | 0.0002 |
| | 2^10+n·2^11 | 5, k=1 | 8 | 0 | -0.0002 | 0.0002 |
| | n·2^11 | 6, k=1 | 7 | +0.5120 | +0.5117 | 0.0003 |
| | other | none | 16352 | 0 | -0.0002 | 0.0002 |
| R-matrix leg 4 +0.1 % | 4·2^11 | 4 | 1 | -2.0480 | -2.0461 | 0.0019 |
| | other | none | 16382 | 0 | +0.0001 | 0.0001 |

The nodal column is the DNL of the set farthest from the formula. Within each set the nodal DNL is the same to 5e-12 LSB, as superposition says. The command fails when any row misses its formula by more than 0.005 LSB. The formulas are first order, so the error grows as Δ² times the weight of the changed resistor, and the largest here is the R-matrix leg at 0.0019 LSB. The same networks solved in voltage mode differ from current mode by at most 6e-12 LSB at any code.

## Predictions of the 12-bit splits

`delrung predict --draws 10000 --threads 2` (σ = 0.05 % per unit, R = 280 kΩ, ideal switches, seed 1), on a machine with 8 processors (nproc) of model "AMD EPYC" (/proc/cpuinfo), in about 2 s. σ is the largest first-order σ over the codes, at its code. Bounds are the single-code and union bounds of the median and 99th percentile. The Monte Carlo columns are the median and 99th percentile over the draws of each draw's worst value.

Worst |DNL| (LSB):

| split | units | σ | code | median bounds | MC median | p99 bounds | MC p99 |
|---|---|---|---|---|---|---|---|
| 2+10 | 38 | 0.4578 | 0x400 | 0.309 to 0.643 | 0.562 | 1.179 to 1.344 | 1.347 |
| 3+9 | 43 | 0.2288 | 0x200 | 0.154 to 0.413 | 0.359 | 0.589 to 0.730 | 0.729 |
| 4+8 | 56 | 0.1143 | 0x100 | 0.077 to 0.243 | 0.213 | 0.295 to 0.389 | 0.387 |
| 5+7 | 85 | 0.0571 | 0x80 | 0.039 to 0.137 | 0.120 | 0.147 to 0.205 | 0.204 |

Worst |INL| (LSB):

| split | σ | code | median bounds | MC median | p99 bounds | MC p99 |
|---|---|---|---|---|---|---|
| 2+10 | 0.3434 | 0x7FF | 0.232 to 1.176 | 0.476 | 0.885 to 1.471 | 1.039 |
| 3+9 | 0.2495 | 0x7FF | 0.168 to 0.870 | 0.380 | 0.643 to 1.088 | 0.778 |
| 4+8 | 0.1787 | 0x7FF | 0.121 to 0.628 | 0.283 | 0.460 to 0.786 | 0.567 |
| 5+7 | 0.1272 | 0x7FF | 0.086 to 0.449 | 0.204 | 0.328 to 0.561 | 0.403 |

The Monte Carlo 99th percentile of 10000 draws scatters by about 1 % of its own. Seeds 1 to 4 give 0.729 to 0.736 LSB for the 3+9 DNL, so it can lie on the union bound. The nodal DNL and INL of the nominal network are under 1e-12 LSB with ideal switches.

VREFH current at VREFH = 1.8 V, same run:

| split | worst (uA) | code | middle code 0x800 (uA) |
|---|---|---|---|
| 2+10 | 10.268 | 0x6AB | 3.214 |
| 3+9 | 12.813 | 0x755 | 6.429 |
| 4+8 | 18.549 | 0x7AB | 12.857 |
| 5+7 | 30.704 | 0x7D5 | 25.714 |

The worst current is not at the middle code, because the ladder draws its own current (2.885·VREFH/R for 4+8, against 2^M·VREFH/(8R) at 0x800). The current is nearly symmetric about the middle, so a small switch resistance can move the worst code to its mirror (0x855 for 4+8 in the table below).

With the ss_cold switch, `delrung predict --draws 10000 --threads 2 --switch-high-ohm 348.1 --switch-low-ohm 268.9`, same machine:

| split | nodal DNL | code | nodal INL | code | MC DNL median | MC DNL p99 | MC INL median | MC INL p99 | worst VREFH (uA) | code |
|---|---|---|---|---|---|---|---|---|---|---|
| 2+10 | -0.398 | 0x400 | -0.353 | 0xC00 | 0.705 | 1.628 | 0.581 | 1.196 | 10.263 | 0x955 |
| 3+9 | -0.204 | 0x200 | -0.237 | 0xA00 | 0.440 | 0.858 | 0.447 | 0.903 | 12.806 | 0x8AB |
| 4+8 | -0.103 | 0x100 | -0.188 | 0x900 | 0.252 | 0.458 | 0.338 | 0.682 | 18.539 | 0x855 |
| 5+7 | -0.051 | 0x80 | -0.165 | 0x880 | 0.140 | 0.241 | 0.269 | 0.520 | 30.687 | 0x82B |

The analytic columns are the same as in the first run, because the closed form takes ideal switches. The switch adds its carry error and its bow to the mismatch, so the DNL Monte Carlo percentiles now lie above the analytic bounds.

## dac12 against ngspice

`delrung predict` has three subcommands that hold the nodal solve to ngspice runs of the dac12 schematic, and a fourth for the switch table. Each of the three builds the 5+7 network of the design point and compares it with what a signoff bench wrote. `make predictions` runs all four after `signoff run` in `make test` and fails when any of them fails. The rows run the short form of the linearity and supply benches (`doc/shortform.md`), so `make predictions` first runs the full sweeps of every code with `signoff sim` on the schematic: `linearity_full` at tt, ss_cold and ff_hot and in tt samples 1 and 2, and `supply_full` at ff_cold. The dac12 schematic holds the schematic leg switch, not the drawn one, so it also runs the switch bench again on the schematic, and the comparisons read those logs. The same target holds the short form's rebuild of the sign-off run to the full sweep at tt, ff_hot and in both samples, on every code (`delrung shortform against`).

| command | delrung's side | ngspice's side | bound |
|---|---|---|---|
| `predict curve --corner C` | every unit at the kit's value at C (`delrung kit`), every switch at the switch bench's two states at C | the full-sweep linearity bench's curve at C | INL within 0.002 LSB at every code |
| `predict sample RUN` | every unit and both states of every switch as read from the sample's own operating points | the full-sweep linearity bench's curve of that sample | VOUT within 0.02 LSB at every code |
| `predict current --corner C` | the VREFH current of the nominal network at C at every code, and its largest | the full-sweep supply bench's current file and its largest current | the largest within 1 %, at the same code or at one whose current in the bench is within 0.1 % of the worst; at every code within 1 % of the bench's largest |
| `predict switch --corner C` | the switch table's two states of the design point's switch at C, less the schematic switch bench's | the switch bench at C on signoff's extraction, less the same | each state's part within 10 % |

Every log that a command reads must come from its corner: the run line that ngspice echoes from signoff's deck must name the corner's process, VDD, temperature and res and cap levels. tt, sf and fs share 1.8 V and 27 °C, and ss_hot and ff_hot share 1.62 V and 125 °C, so VDD and temperature alone do not tell them apart.

The INL of both curves is taken against each curve's own endpoint line. The 0.002 LSB bound is about twelve times the largest difference seen at any corner (1.7e-4 LSB at ss_cold, CI run of e0d0651), and was about fourteen times the largest (1.4e-4 LSB at ss_hot) on the earlier design point when it was set. It leaves room for what the nodal solve does not model, the switch's small change of resistance between the bench's 1 to 3 uA and the currents in the DAC, and the off gates' leakage. It is still well under what a wrong switch figure does. At tt, where the two states of the schematic switch differ by 12.5 Ω, swapping them moves the INL by 0.065 LSB and doubling either state by 0.34 to 0.37 LSB. At ss_cold the swap moves it by 0.36 LSB and a doubled state by 0.39 to 0.57 LSB (`tests/compare.rs`, which holds each above four times the bound).

For the mismatch sample, `predict sample` takes the deck that signoff ran for that sample, keeps every circuit line, so that ngspice draws the same mismatch from the same seed and .spiceinit, and replaces the sweep by operating points at 0x07F, 0x7FF, 0x800 and 0xF80. Each unit's resistance is its voltage over the current in its first segment's body, and each switch state's resistance is the voltage from its rail to the leg's end over the leg's current. Each is read at the code where that element carries the most current, at least 34 nA. Before it compares, the command checks that VOUT of the op runs equals the sample's sweep at those codes within 0.005 LSB, because a different draw would differ there by about the first-order sigma of the INL, 0.15 LSB at 0x7FF by the closed form above at the design point's 0.060 % per unit. A unit 0.1 % long in thermometer leg 16 moves VOUT by 0.032 LSB from 0x800 up, which the 0.02 LSB bound catches. The four codes leave thermometer legs 1 to 15 in one state each and legs 17 to 31 in another, so the placement of each reading is tested apart: `tests/compare.rs` gives every unit and switch state its own value in a made-up op output and finds each where its name puts it, and runs the op deck of the design point (tt, seed 5) in ngspice with VOUT also on both sides of every MSB carry. The rebuilt network meets those 62 outputs within 4.7e-5 LSB, and with thermometer legs 2 and 3 in each other's places it misses by 0.081 LSB (`cargo test --release --test compare -- --nocapture` on 2026-12-25, which prints the figures of this page's tests).

The current comparison sees the units and where they sit, not the switch. With the design point's network at ff_cold standing for the bench (`tests/compare.rs`, the same run), one unit of thermometer leg 1 doubled moves the largest current by only 0.85 %, under the 1 % bound, but the current at 0x080, where leg 1 alone is high, by 3.3 % of the largest, so the comparison at every code catches it. Both switch states doubled move no code by more than 0.030 % of the largest, so the current bound cannot see the switch input; the switch states are held by `predict curve`, where a doubled state moves the INL by 0.34 LSB or more. `make planted` builds a copy with that doubled unit planted in `predict current` (tests/planted/doubled_unit.patch) and requires it to fail against this run's full sweep; in the CI run of 0a55bd2 it read 3.9809 against 5.9086 uA at 0x080, 3.31 % of the largest.

### The switch table against signoff's extraction

`delrung predict switch --corner C` holds the switch table's entry for the design point's switch to the switch bench of the same run, which signoff simulates on its own "rc" extraction of the drawn cell. The table is taken on our own Magic extraction of the same cell (doc/switch_table.md). What both must agree on is the part of each state above the schematic, the wiring and contacts that the drawing adds, so the command reads the schematic switch bench too and compares the two wiring parts. They may differ by 10 %. A doubled wiring part, or the two states swapped, is several times that (`tests/compare.rs`). `make predictions` runs it at tt and ss_hot.

### Figures

From `make predictions` in the CI run of df940bb on 2026-12-24, on that run's full sweeps. The CI run of e0d0651, whose full sweeps were the rows' own, gave the same figures.

| comparison | delrung | ngspice | largest difference |
|---|---|---|---|
| curve at tt | INL -0.04791 LSB at 0x980 | -0.04789 LSB at 0x980 | 6.1e-5 LSB of INL at 0x39f |
| curve at ss_cold | INL -0.19507 LSB at 0x880 | -0.19499 LSB at 0x880 | 1.7e-4 LSB of INL at 0xc60 |
| sample 1 at tt | INL -0.23521 LSB at 0x980, DNL -0.14179 LSB at 0xe80 | -0.23520 LSB at 0x980, -0.14180 LSB at 0xe80 | 4.7e-5 LSB of VOUT at 0x390 |
| current at ff_cold | 58.2635 uA at 0x82b | 58.2637 uA at 0x82b | under 0.001 %; 5.2e-6 of the largest at one code (0xfff, CI run of 0a55bd2) |
| switch table at tt | wiring 31.44 and 52.97 Ω | 31.33 and 53.19 Ω | 0.4 % |
| switch table at ss_hot | wiring 31.45 and 53.56 Ω | 31.35 and 53.77 Ω | 0.4 % |

The op runs of sample 1 gave VOUT within 2.1e-10 LSB of its sweep. `delrung predict curve` at the other five corners, on the full sweeps of the CI run of e0d0651, gave at most 1.3e-4 LSB (ss_hot). The units of the kit at each corner are those of the sizing report, 194.40 kΩ at tt and 159.75 kΩ at ss_cold. `tests/compare.rs` holds both to an ngspice operating point of the netlisted unit_res within 1e-5: at tt under the kit's own tt library section, and at ss_cold under the model header of the netlists, because the kit's library has no section of ss devices with low res and cap and the unit follows the device process too (161.0 kΩ under the section ll of tt devices at −40 °C; the same test run on 2026-12-25).
