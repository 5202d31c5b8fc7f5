<!-- Written by `delrung size --input design/sizing.toml --switch-table tests/fixtures/switch_table.toml`. Rerun it rather than editing this page. -->

# Sizing of dac12

The design point is the 5+7 split with a unit of sky130_fd_pr__res_high_po at 1.41 um wide, drawn as 3 segments of 285 um (197.9 kohm at tt), and a leg switch of 7 um nfet and 32 um pfet at L = 0.18 um. Among the candidates that meet every binding row with margin and that the tiler can draw, it has the best chance that all 40 samples meet the INL stretch row at their worst corner, 0.228. Its unit is the longest that keeps the area goal within its bound. Its worst predicted figures over the corners are a DNL of 0.257 LSB and an INL of 0.541 LSB (median of the worst of 40 samples), a supply current of 73.8 uA (VREFH, the switches' leakage and the bias block's budget), 0.67 us of settling at ff_hot and 268614 um2 with the bias block's budget.

## Every split's best candidate

Each split's row is its preferred candidate over both resistors and every kit width: one that the tiler can draw before one it cannot, then the fewest refusals. Figures are the worst over the seven corners. The chances are those that all 40 samples of a row meet it.

| split | resistor | W (um) | segments x L (um) | R at tt (kohm) | sigma (%) | switch n/p/L (um) | DNL, no mismatch | DNL, worst of 40 | P(dnl_mc) | INL, worst of 40 | P(inl_mc) | P(inl_stretch) | VREFH (uA) | leakage (uA) | supply (uA) | settle (us) | area (um2) | margin, supply/settle/area (%) | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2+10 | res_high_po | 2.85 | 4 x 275 | 125.9 | 0.0373 | 7/32/0.18 | 0.478 | 1.300 | 0.000 | 0.967 | 0.990 | 0.000 | 30.2 | 0.57 | 45.8 | 1.79 | 234043 | 49/1/13 | switch, dnl_mc, inl_mc |
| 3+9 | res_high_po | 2.85 | 4 x 280 | 128.2 | 0.0369 | 7/32/0.18 | 0.241 | 0.701 | 0.992 | 0.721 | > 0.999 | 0.000 | 37.0 | 0.70 | 52.7 | 1.52 | 268056 | 41/16/1 | switch |
| 4+8 | res_high_po | 1.41 | 4 x 325 | 300.7 | 0.0486 | 7/32/0.18 | 0.052 | 0.379 | > 0.999 | 0.571 | > 0.999 | 0.138 | 22.8 | 0.98 | 38.7 | 1.80 | 233999 | 57/0/13 | none |
| 5+7 | res_high_po | 1.41 | 3 x 285 | 197.9 | 0.0600 | 7/32/0.18 | 0.039 | 0.257 | > 0.999 | 0.541 | > 0.999 | 0.228 | 57.2 | 1.60 | 73.8 | 0.67 | 268614 | 18/63/1 | none |

## Bounds

| row | bound | margin |
|---|---|---|
| dnl_mc, inl_mc | every one of 40 samples meets the row with a chance of at least 0.99 | |
| supply | 90.0 uA, VREFH current of the worst code and corner plus the off switches' leakage plus 15 uA for ibias | 0.9 |
| settle | 1.80 us, later of 0x7FF to 0x800 and back into 1 pF, worst corner | 0.9 |
| area goal | 270000 um2, the DAC's bounding box plus 25000 um2 for ibias | 0.9 |
| switch budget | no-mismatch DNL of 0.1 LSB and INL of 0.2 LSB at every corner | |

## Design point at every corner

| corner | unit (kohm) | switch high (ohm) | switch low (ohm) | DNL, no mismatch | INL, no mismatch | DNL, worst of 40 | INL, worst of 40 | P(inl_stretch) |
|---|---|---|---|---|---|---|---|---|
| tt | 197.86 | 123.3 | 128.5 | 0.027 | 0.029 | 0.250 | 0.467 | 0.725 |
| ss_hot | 237.19 | 158.0 | 212.4 | 0.037 | 0.132 | 0.255 | 0.541 | 0.228 |
| ff_cold | 165.15 | 97.8 | 87.0 | 0.024 | 0.045 | 0.247 | 0.475 | 0.642 |
| ss_cold | 162.59 | 155.0 | 120.1 | 0.039 | 0.125 | 0.257 | 0.535 | 0.278 |
| ff_hot | 240.92 | 131.3 | 169.2 | 0.029 | 0.092 | 0.250 | 0.506 | 0.450 |
| sf | 197.86 | 133.7 | 123.7 | 0.028 | 0.040 | 0.250 | 0.477 | 0.676 |
| fs | 197.86 | 114.9 | 133.7 | 0.028 | 0.061 | 0.250 | 0.481 | 0.636 |

The worst VREFH current is 57.25 uA at code 0x82B at ff_cold, and the off switches leak 1.60 uA at most. The MSB step settles in 0.67 us rising and 0.67 us falling at ff_hot.
The area is 496 by 491 um for the DAC, of which the ringed array is 144935 um2.

## Every candidate

Each row is the longest unit of its split, resistor and width that settles and fits the area with margin.

| split | resistor | W (um) | segments x L (um) | R at tt (kohm) | sigma (%) | switch n/p/L (um) | DNL, no mismatch | DNL, worst of 40 | P(dnl_mc) | INL, worst of 40 | P(inl_mc) | P(inl_stretch) | VREFH (uA) | leakage (uA) | supply (uA) | settle (us) | area (um2) | margin, supply/settle/area (%) | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2+10 | res_high_po | 0.35 | 2 x 250 | 499.7 | 0.1567 | 7/32/0.18 | 0.124 | 3.929 | 0.000 | 3.077 | 0.000 | 0.000 | 7.4 | 0.57 | 23.0 | 1.76 | 51141 | 74/2/81 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 0.69 | 3 x 255 | 362.1 | 0.0906 | 7/32/0.18 | 0.168 | 2.292 | 0.000 | 1.781 | 0.000 | 0.000 | 10.4 | 0.57 | 25.9 | 1.80 | 78062 | 71/0/71 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 1.41 | 3 x 330 | 228.9 | 0.0557 | 7/32/0.18 | 0.264 | 1.517 | 0.000 | 1.168 | 0.010 | 0.000 | 16.5 | 0.57 | 32.1 | 1.80 | 127248 | 64/0/53 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 2.85 | 4 x 275 | 125.9 | 0.0373 | 7/32/0.18 | 0.478 | 1.300 | 0.000 | 0.967 | 0.990 | 0.000 | 30.2 | 0.57 | 45.8 | 1.79 | 234043 | 49/1/13 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 5.73 | 2 x 370 | 42.1 | 0.0320 | 7/32/0.18 | 1.426 | 2.102 | 0.000 | 1.643 | 0.000 | 0.000 | 90.5 | 0.57 | 106.0 | 0.78 | 267430 | -18/57/1 | switch, dnl_mc, inl_mc, supply |
| 2+10 | res_xhigh_po | 0.35 | 1 x 110 | 812.3 | 0.7471 | 7/32/0.18 | 0.072 | 18.789 | 0.000 | 14.620 | 0.000 | 0.000 | 4.6 | 0.57 | 20.2 | 1.73 | 34895 | 78/4/87 | dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 0.69 | 1 x 180 | 568.3 | 0.4160 | 8/32/0.18 | 0.099 | 10.428 | 0.000 | 8.142 | 0.000 | 0.000 | 6.5 | 0.57 | 22.1 | 1.70 | 40958 | 75/5/85 | dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 1.41 | 1 x 280 | 413.9 | 0.2334 | 7/32/0.18 | 0.142 | 5.847 | 0.000 | 4.571 | 0.000 | 0.000 | 9.0 | 0.57 | 24.6 | 1.74 | 56954 | 73/3/79 | switch, dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 2.85 | 1 x 380 | 272.2 | 0.1409 | 7/32/0.18 | 0.216 | 3.556 | 0.000 | 2.772 | 0.000 | 0.000 | 13.7 | 0.57 | 29.2 | 1.76 | 92361 | 68/2/66 | switch, dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 5.73 | 1 x 440 | 155.2 | 0.0924 | 7/32/0.18 | 0.379 | 2.458 | 0.000 | 1.906 | 0.000 | 0.000 | 24.0 | 0.57 | 39.5 | 1.78 | 164466 | 56/1/39 | switch, dnl_mc, inl_mc |
| 3+9 | res_high_po | 0.35 | 3 x 265 | 794.3 | 0.1242 | 7/32/0.18 | 0.040 | 1.751 | 0.000 | 1.864 | 0.000 | 0.000 | 5.8 | 0.70 | 21.5 | 1.76 | 71192 | 76/2/74 | dnl_mc, inl_mc |
| 3+9 | res_high_po | 0.69 | 4 x 260 | 492.2 | 0.0777 | 7/32/0.18 | 0.063 | 1.093 | 0.026 | 1.165 | 0.009 | 0.000 | 9.5 | 0.70 | 25.2 | 1.76 | 107022 | 72/2/60 | dnl_mc, inl_mc |
| 3+9 | res_high_po | 1.41 | 4 x 290 | 268.4 | 0.0515 | 7/32/0.18 | 0.115 | 0.778 | 0.869 | 0.817 | > 0.999 | 0.000 | 17.6 | 0.70 | 33.3 | 1.76 | 166969 | 63/2/38 | switch, dnl_mc |
| 3+9 | res_high_po | 2.85 | 4 x 280 | 128.2 | 0.0369 | 7/32/0.18 | 0.241 | 0.701 | 0.992 | 0.721 | > 0.999 | 0.000 | 37.0 | 0.70 | 52.7 | 1.52 | 268056 | 41/16/1 | switch |
| 3+9 | res_high_po | 5.73 | 2 x 310 | 35.3 | 0.0350 | 7/32/0.18 | 0.872 | 1.263 | 0.000 | 1.393 | 0.184 | 0.000 | 134.6 | 0.70 | 150.3 | 0.46 | 268568 | -67/74/1 | switch, dnl_mc, inl_mc, supply |
| 3+9 | res_xhigh_po | 0.35 | 1 x 190 | 1402.4 | 0.5687 | 7/32/0.18 | 0.022 | 8.009 | 0.000 | 8.510 | 0.000 | 0.000 | 3.3 | 0.70 | 19.0 | 1.78 | 39736 | 79/1/85 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 0.69 | 1 x 300 | 946.9 | 0.3224 | 7/32/0.18 | 0.032 | 4.544 | 0.000 | 4.823 | 0.000 | 0.000 | 4.9 | 0.70 | 20.6 | 1.76 | 50669 | 77/2/81 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 1.41 | 1 x 410 | 605.9 | 0.1929 | 7/32/0.18 | 0.050 | 2.720 | 0.000 | 2.895 | 0.000 | 0.000 | 7.7 | 0.70 | 23.4 | 1.79 | 73086 | 74/0/73 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 2.85 | 2 x 235 | 336.8 | 0.1267 | 7/32/0.18 | 0.090 | 1.783 | 0.000 | 1.904 | 0.000 | 0.000 | 13.8 | 0.70 | 29.5 | 1.76 | 133611 | 67/2/51 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 5.73 | 2 x 250 | 176.4 | 0.0866 | 7/32/0.18 | 0.172 | 1.291 | 0.000 | 1.367 | 0.000 | 0.000 | 26.3 | 0.70 | 42.0 | 1.79 | 234883 | 53/0/13 | switch, dnl_mc, inl_mc |
| 4+8 | res_high_po | 0.35 | 4 x 275 | 1098.9 | 0.1056 | 7/32/0.18 | 0.015 | 0.780 | 0.888 | 1.148 | 0.047 | 0.000 | 6.1 | 0.98 | 22.0 | 1.76 | 110438 | 76/2/59 | dnl_mc, inl_mc |
| 4+8 | res_high_po | 0.69 | 4 x 310 | 586.4 | 0.0710 | 7/32/0.18 | 0.027 | 0.533 | > 0.999 | 0.786 | > 0.999 | 0.000 | 11.6 | 0.98 | 27.6 | 1.77 | 151010 | 69/1/44 | none |
| 4+8 | res_high_po | 1.41 | 4 x 325 | 300.7 | 0.0486 | 7/32/0.18 | 0.052 | 0.379 | > 0.999 | 0.571 | > 0.999 | 0.138 | 22.8 | 0.98 | 38.7 | 1.80 | 233999 | 57/0/13 | none |
| 4+8 | res_high_po | 2.85 | 3 x 270 | 92.7 | 0.0434 | 7/32/0.18 | 0.167 | 0.448 | > 0.999 | 0.706 | > 0.999 | 0.000 | 74.1 | 0.98 | 90.0 | 0.69 | 268547 | -0/62/1 | switch, supply |
| 4+8 | res_high_po | 5.73 | 1 x 440 | 25.0 | 0.0414 | 7/32/0.18 | 0.619 | 0.858 | 0.808 | 1.502 | 0.000 | 0.000 | 274.8 | 0.98 | 290.8 | 0.21 | 238735 | -223/88/12 | switch, dnl_mc, inl_mc, supply |
| 4+8 | res_xhigh_po | 0.35 | 1 x 300 | 2213.7 | 0.4527 | 7/32/0.18 | 0.007 | 3.346 | 0.000 | 4.896 | 0.000 | 0.000 | 3.0 | 0.98 | 19.0 | 1.74 | 50818 | 79/3/81 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 0.69 | 1 x 430 | 1357.0 | 0.2693 | 7/32/0.18 | 0.011 | 1.997 | 0.000 | 2.917 | 0.000 | 0.000 | 5.0 | 0.98 | 20.9 | 1.77 | 68887 | 77/2/74 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 1.41 | 2 x 250 | 739.1 | 0.1746 | 7/32/0.18 | 0.021 | 1.289 | 0.000 | 1.894 | 0.000 | 0.000 | 9.1 | 0.98 | 25.1 | 1.77 | 116476 | 72/2/57 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 2.85 | 2 x 265 | 379.7 | 0.1193 | 7/32/0.18 | 0.040 | 0.893 | 0.519 | 1.317 | 0.000 | 0.000 | 17.7 | 0.98 | 33.7 | 1.78 | 186021 | 63/1/31 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 5.73 | 1 x 440 | 155.2 | 0.0924 | 7/32/0.18 | 0.099 | 0.721 | 0.961 | 1.095 | 0.421 | 0.000 | 43.3 | 0.98 | 59.3 | 1.21 | 238735 | 34/33/12 | dnl_mc, inl_mc |
| 5+7 | res_high_po | 0.35 | 4 x 330 | 1317.8 | 0.0963 | 7/32/0.18 | 0.006 | 0.375 | > 0.999 | 0.750 | > 0.999 | 0.000 | 8.4 | 1.60 | 25.0 | 1.78 | 185376 | 72/1/31 | none |
| 5+7 | res_high_po | 0.69 | 5 x 270 | 638.8 | 0.0681 | 7/32/0.18 | 0.012 | 0.269 | > 0.999 | 0.539 | > 0.999 | 0.269 | 17.6 | 1.60 | 34.2 | 1.70 | 268588 | 62/5/1 | none |
| 5+7 | res_high_po | 1.41 | 3 x 285 | 197.9 | 0.0600 | 7/32/0.18 | 0.039 | 0.257 | > 0.999 | 0.541 | > 0.999 | 0.228 | 57.2 | 1.60 | 73.8 | 0.67 | 268614 | 18/63/1 | none |
| 5+7 | res_high_po | 2.85 | 1 x 440 | 50.3 | 0.0587 | 7/32/0.18 | 0.154 | 0.352 | > 0.999 | 0.887 | > 0.999 | 0.000 | 226.0 | 1.60 | 242.6 | 0.18 | 217996 | -170/90/19 | switch, supply |
| 5+7 | res_high_po | 5.73 | 1 x 240 | 13.7 | 0.0564 | 7/32/0.18 | 0.562 | 0.734 | > 0.999 | 2.218 | 0.000 | 0.000 | 830.0 | 1.60 | 846.6 | 0.05 | 267125 | -841/97/1 | switch, inl_mc, supply |
| 5+7 | res_xhigh_po | 0.35 | 1 x 440 | 3246.4 | 0.3738 | 7/32/0.18 | 0.002 | 1.458 | 0.000 | 2.903 | 0.000 | 0.000 | 3.4 | 1.60 | 20.0 | 1.80 | 79064 | 78/0/71 | dnl_mc, inl_mc |
| 5+7 | res_xhigh_po | 0.69 | 2 x 265 | 1672.9 | 0.2425 | 7/32/0.18 | 0.005 | 0.946 | 0.233 | 1.884 | 0.000 | 0.000 | 6.7 | 1.60 | 23.2 | 1.76 | 125503 | 74/2/54 | dnl_mc, inl_mc |
| 5+7 | res_xhigh_po | 1.41 | 2 x 280 | 827.7 | 0.1650 | 7/32/0.18 | 0.009 | 0.643 | 0.998 | 1.284 | 0.000 | 0.000 | 13.4 | 1.60 | 30.0 | 1.75 | 190623 | 67/3/29 | inl_mc |
| 5+7 | res_xhigh_po | 2.85 | 1 x 440 | 315.1 | 0.1310 | 7/32/0.18 | 0.024 | 0.518 | > 0.999 | 1.039 | 0.658 | 0.000 | 35.3 | 1.60 | 51.9 | 1.06 | 217996 | 42/41/19 | inl_mc |
| 5+7 | res_xhigh_po | 5.73 | 1 x 240 | 84.7 | 0.1250 | 7/32/0.18 | 0.090 | 0.542 | > 0.999 | 1.166 | 0.072 | 0.000 | 131.3 | 1.60 | 147.9 | 0.32 | 267125 | -64/82/1 | switch, inl_mc, supply |

## Kit numbers

One segment of the design point (sky130_fd_pr__res_high_po, 1.41 um by 285.16 um as netlisted) from the model files under PDK_ROOT, at every corner.

| corner | sheet (ohm/sq) | head (ohm) | body (ohm) | capacitance (fF) | sigma (%) |
|---|---|---|---|---|---|
| tt | 325.0 | 221.0 | 65731.2 | 42.90 | 0.1039 |
| ss_hot | 370.0 | 246.9 | 78816.7 | 51.45 | 0.1037 |
| ff_cold | 277.0 | 194.7 | 54854.0 | 34.48 | 0.1041 |
| ss_cold | 277.0 | 192.0 | 54004.1 | 35.02 | 0.1041 |
| ff_hot | 370.0 | 250.4 | 80057.1 | 50.65 | 0.1037 |
| sf | 325.0 | 221.0 | 65731.2 | 42.90 | 0.1039 |
| fs | 325.0 | 221.0 | 65731.2 | 42.90 | 0.1039 |

The mismatch coefficients are 2.06 %·um for res_high_po and 4.64 %·um for res_xhigh_po, 3.36 mV·um for the nfet and 5.86 mV·um for the pfet threshold.

## Method

For every split, resistor and kit width, the unit length is searched on the grid of design/sizing.toml, drawn as segments near its target length. Settling and area grow with the length, and every other row improves with it, so the sizing takes the longest unit that settles and fits with margin. At each length the switch is the one of the grid with the least bow, the INL with no mismatch at its worst corner in the nodal solve with the switch's measured high and low states, among those that keep that DNL and INL within the switch budget at every corner. The bow is what the switch costs the INL stretch row, and a larger switch costs little else (its leakage is counted in the supply row and its cell in the area).

The unit's value and capacitance at each corner come from the kit's resistor model. Its sigma adds the body and head mismatch of each segment. The switch states come from ngspice runs of the schematic leg switch at every corner (`delrung characterise switch`), and their sigma from each state's sensitivity to the threshold of its two devices times the kit's threshold sigma.

Each candidate is then judged at every corner. The Monte Carlo draws every unit and every switch state through the nodal solve, with the same normal numbers at each corner. A draw's single failure rate for dnl_mc and inl_mc is the larger of the drawn rate and a first-order bound (the chance that any code leaves the band, summed over codes), because a rare failure cannot be seen in a few thousand draws. The chance that 40 samples all meet a row is one minus that rate, to the 40th power. The INL stretch row takes the drawn rate alone, because the summed bound is far too loose where failures are common. The VREFH current is the largest over every code and corner from the nodal solve, and the leakage is each leg's larger off-state leakage times the number of switches, at the worst corner. Settling is the exact response of the array's resistor and capacitor network, each segment a pi section as the kit models it, to the MSB step and back, with the switch at that corner's resistances, and the slowest corner is kept. The area is the bounding box of one row of ringless unit cores with two dummies inside one ring, the routing channels, the switch row and the decoder.

What the sizing does not model: wire resistance, the contact and wiring resistance inside the drawn switch cell (design review, K3), the switch's own capacitance and charge injection, decoder skew, and the voltage coefficient of res_xhigh_po (taken at zero bias). ngspice applies no temperature coefficient to res_xhigh_po's body, and the sizing follows ngspice. The margins in design/sizing.toml stand for these.

## Settling model against ngspice

`cargo test --release --test settle` holds the settling model to an ngspice transient of the same 4+8 network of res_high_po segments (4 of 300 um) at ss_hot, VREFH at 1.62 V and 1 pF on VOUT, with each leg's bottom driven by an ideal source. Its run on 2026-12-23 gave 1.53752 us in ngspice and 1.53747 us in the model for both directions, and 1.55863 and 1.55858 us rising with switches of 10 kohm (high) and 5 kohm (low). The test's bound is 5 %.
