# Mismatch study against the segmented-network thesis

Section 2.2 of "Design of a 12-bit digital-to-analog converter with a segmented resistor network" draws every unit resistor of the network 100 times and gives, for the splits 2+10, 3+9, 4+8 and 5+7, the largest and smallest DNL and INL over the 100 draws (Table 1). We rerun that study on our ladder model and say where each of the thesis's sixteen figures falls among our own results. `delrung study thesis` does the whole study, and `tests/fixtures/thesis_tables.toml` holds the thesis's figures.

## Set-up

The network is the one of the thesis's section 2.1 and Figure 10, which is also our own voltage-mode ladder. There are 2^M - 1 thermometer legs and an N-bit R-2R ladder, every leg is two units in series, every rung is one unit, and node 0 is terminated by a 2R leg to VREFL, so the ladder looks like one more 2R leg at the output. The switches are ideal, VREFH is 1 V and VREFL is 0 V.

| item | value |
|---|---|
| unit | 35 kΩ, drawn from a normal distribution with σ = 35 Ω (0.1 %) |
| draws behind one thesis figure | 100 |
| line | least-squares best fit over all 4096 codes |
| LSB | the slope of the fitted line, for both DNL and INL |
| solve | exact output of every code (`Ladder::transfer`) |

Section 1.2 of the thesis defines INL against the best-fit line with V_LSB equal to its slope. The thesis does not say which LSB its DNL uses, so we use the same fitted slope. The fitted slope and the endpoint LSB differ by at most the INL range divided by 4095, so the choice moves a DNL figure by a few thousandths of an LSB at most.

An extreme of 100 draws scatters widely, so a single rerun of 100 draws could not tell a model error from chance. We run 1000 independent batches of 100 draws for each split. Batch b holds draws 100 b to 100 b + 99 of one study seed, and every draw takes its numbers from the seed and its own index alone, so a batch is the same on any number of threads. For each batch we keep the largest DNL max, the smallest DNL min, the largest INL max and the smallest INL min, and then place the thesis's figure in the distribution of that batch extreme. A thesis figure below our 1st or above our 99th percentile is listed as a miss. A miss is a finding to look into, not a failed check, and the command still exits 0.

The four splits share draw indices, so they see the same standard normal numbers applied to different networks. This does not change any one split's distribution.

## Results

Command: `delrung study thesis --threads 2` (1000 batches, seed 1). Machine: 8 cores (`nproc`), CPU model reported as AMD EPYC, rustc 1.95.0, release build. The study took 17 s on 2 threads. The same command with `--threads 1` printed the same report, and `--seed 2` moved no rank by more than 4 points.

All figures are in LSB. "Rank" is the share of our batch extremes below the thesis's figure (`Distribution::rank`).

| split | figure | thesis | our median | our 1st pct. | our 99th pct. | rank (%) | miss |
|---|---|---:|---:|---:|---:|---:|---|
| 2+10 | DNL max | +2.32 | +2.580 | +1.924 | +3.741 | 20.7 | |
| 2+10 | DNL min | -2.39 | -2.602 | -3.592 | -1.930 | 71.6 | |
| 2+10 | INL max | +1.41 | +1.539 | +1.258 | +2.077 | 20.4 | |
| 2+10 | INL min | -1.38 | -1.540 | -2.094 | -1.223 | 86.2 | |
| 3+9 | DNL max | +1.50 | +1.411 | +1.122 | +1.886 | 69.6 | |
| 3+9 | DNL min | -1.36 | -1.395 | -1.909 | -1.118 | 59.3 | |
| 3+9 | INL max | +1.03 | +1.053 | +0.875 | +1.411 | 41.5 | |
| 3+9 | INL min | -1.28 | -1.056 | -1.378 | -0.883 | 3.7 | |
| 4+8 | DNL max | +0.87 | +0.751 | +0.614 | +0.981 | 89.1 | |
| 4+8 | DNL min | -0.74 | -0.752 | -0.979 | -0.607 | 56.3 | |
| 4+8 | INL max | +0.84 | +0.754 | +0.628 | +0.995 | 83.5 | |
| 4+8 | INL min | -0.88 | -0.755 | -0.993 | -0.629 | 9.1 | |
| 5+7 | DNL max | +0.40 | +0.397 | +0.326 | +0.514 | 54.5 | |
| 5+7 | DNL min | -0.43 | -0.397 | -0.512 | -0.326 | 21.7 | |
| 5+7 | INL max | +0.57 | +0.538 | +0.440 | +0.781 | 69.2 | |
| 5+7 | INL min | -0.55 | -0.546 | -0.746 | -0.446 | 47.6 | |

No figure is a miss. The ranks spread over the band with no lean toward larger or smaller magnitudes, and 3+9 INL min is the furthest out (3.7 %). For a sense of scale, the DNL of the first thermometer step of 4+8 has a spread of 0.23 LSB per draw, and a first-order sum over each unit's sensitivity gives the same to within 1 % (`dnl_spread_matches_the_unit_sensitivities` in `tests/thesis.rs`).

## Section 3.3, Table 12

Section 3.3 of the thesis runs 10,200 Monte Carlo simulations of its 4+8 circuit and counts how many runs have their largest or smallest DNL or INL in a few intervals at the tails (Table 12). Those runs were made in a circuit simulator with the leg switches and the compensating transmission gates in place. We have no model of those devices here, so we draw 10,200 networks with ideal switches and unit R1 of the thesis's section 2.4 (45788 Ω, mismatch 0.081 %, which Table 2 prints as 0.00081 under a heading in percent while the section's own relation gives 0.080 %). The draws take indices from 2^40 up, so they never share numbers with a batch. Same command and machine as above.

| figure | interval (LSB) | thesis count | our count |
|---|---|---:|---:|
| DNL max | (+0.496, +0.558) | 84 | 285 |
| DNL max | (+0.558, +0.618) | 10 | 105 |
| DNL min | (-0.502, -0.453) | 7 | 397 |
| DNL min | (-0.453, -0.378) | 57 | 1080 |
| INL max | (+0.494, +0.551) | 22 | 327 |
| INL max | (+0.551, +0.638) | 7 | 168 |
| INL min | (-0.630, -0.574) | 4 | 87 |
| INL min | (-0.574, -0.492) | 38 | 430 |

Over all 10,200 draws our extremes are DNL +0.934 and -0.835, INL +0.951 and -0.804 LSB. The thesis reports no value past 0.7 LSB. Our tails hold 3 to 60 times more runs in every interval, so the thesis's circuit runs behave as if the per-unit mismatch were smaller than 0.081 %, or as if its simulator applied a different mismatch model. Because the circuits differ, we do not count this as a miss. It is a difference we cannot explain from the thesis's text.

## What was and wasn't compared

Compared: the sixteen figures of Table 1 against our batch distributions, and the eight counts of Table 12 against our counts in the same intervals, the latter only as a side-by-side listing.

Not compared:

- Figures 11 to 14 of the thesis, which plot the same extremes as Table 1.
- Tables 3 to 5 of section 2.4 (the same study with three resistor types), because their mismatch figures are printed with conflicting units.
- Tables 8 and 10 of section 3.2 and the switch-resistance study of section 2.3, which need models of the switches and transmission gates.
- The thesis's exact draw procedure, which its text does not give beyond a normal distribution per resistor. We assume every unit is drawn on its own and that 2R is two units in series, as section 2.1 states.

## Plots

`delrung study thesis --plots` (or `--plots DIR`) also writes SVG files to `build/studies/thesis`: a histogram of the four batch extremes of each split with the thesis's figure drawn as a red line (`extremes_M_N.svg`), and the DNL and INL against code of the first 4+8 draw (`first_draw_4_8.svg`). They are not committed.
