<!-- Written by `delrung size --input design/sizing.toml --switch-table tests/fixtures/switch_table.toml`. Rerun it rather than editing this page. -->

# Sizing of dac12

The design point is the 5+7 split with a unit of sky130_fd_pr__res_high_po at 1.41 um wide, drawn as 3 segments of 280 um (194.4 kohm at tt), and a leg switch whose VREFL gate conducts through a 7 um nfet and whose VREFH gate conducts through a 28 um pfet, each with a 0.42 um partner, at L = 0.18 um. Among the candidates that meet every binding row with margin and that the tiler can draw, it has the best chance that all 40 samples meet the INL stretch row at their worst corner, 0.224. Its unit is the longest that keeps the area goal within its bound. Its worst predicted figures over the corners are a DNL of 0.274 LSB and an INL of 0.545 LSB (median of the worst of 40 samples), a supply current of 74.1 uA (VREFH, the switches' leakage and the bias block's budget), 0.65 us of settling at ff_hot and 268254 um2 with the bias block's budget.

## Every split's best candidate

Each split's row is its preferred candidate over both resistors and every kit width: one that the tiler can draw before one it cannot, then the fewest refusals. Figures are the worst over the seven corners. The chances are those that all 40 samples of a row meet it.

| split | resistor | W (um) | segments x L (um) | R at tt (kohm) | sigma (%) | switch n/p/partners/L (um) | DNL, no mismatch | DNL, worst of 40 | P(dnl_mc) | INL, worst of 40 | P(inl_mc) | P(inl_stretch) | VREFH (uA) | leakage (uA) | supply (uA) | settle (us) | area (um2) | margin, supply/settle/area (%) | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2+10 | res_high_po | 1.41 | 3 x 330 | 228.9 | 0.0557 | 7/32/0.42/0.18 | 0.328 | 1.589 | 0.000 | 1.165 | 0.001 | 0.000 | 16.5 | 0.36 | 31.9 | 1.80 | 128795 | 65/0/52 | switch, dnl_mc, inl_mc |
| 3+9 | res_high_po | 1.41 | 4 x 290 | 268.4 | 0.0515 | 7/28/0.42/0.18 | 0.158 | 0.820 | 0.786 | 0.825 | > 0.999 | 0.000 | 17.6 | 0.38 | 33.0 | 1.76 | 169155 | 63/2/37 | switch, dnl_mc |
| 4+8 | res_high_po | 1.41 | 4 x 325 | 300.7 | 0.0486 | 7/28/0.42/0.18 | 0.071 | 0.396 | > 0.999 | 0.564 | > 0.999 | 0.155 | 22.8 | 0.54 | 38.3 | 1.80 | 236512 | 57/0/12 | none |
| 5+7 | res_high_po | 1.41 | 3 x 280 | 194.4 | 0.0605 | 7/28/0.42/0.18 | 0.054 | 0.274 | > 0.999 | 0.545 | > 0.999 | 0.224 | 58.3 | 0.88 | 74.1 | 0.65 | 268254 | 18/64/1 | none |

## INL stretch row at every corner

The chance that all 40 samples meet the INL stretch row, at every corner, for each split's best candidate, with the switch states of the extracted cell.

| split | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf | fs | worst |
|---|---|---|---|---|---|---|---|---|
| 2+10 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 3+9 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 4+8 | 0.284 | 0.162 | 0.284 | 0.155 | 0.172 | 0.281 | 0.238 | 0.155 |
| 5+7 | 0.662 | 0.261 | 0.642 | 0.224 | 0.261 | 0.636 | 0.509 | 0.224 |

5+7 is picked with a chance of 0.224 at its worst corner (ss_cold). The best other split that meets every binding row is 4+8, with 0.155 at its worst corner (ss_cold). 5+7 is ahead at 7 of the 7 corners, and its median worst INL of 40 samples is 0.545 LSB against 0.564 LSB.

## Bounds

| row | bound | margin |
|---|---|---|
| dnl_mc, inl_mc | every one of 40 samples meets the row with a chance of at least 0.99 | |
| supply | 90.0 uA, VREFH current of the worst code and corner plus the off switches' leakage plus 15 uA for ibias | 0.9 |
| settle | 1.80 us, later of 0x7FF to 0x800 and back into 1 pF, worst corner | 0.9 |
| area goal | 270000 um2, the DAC's bounding box plus 25000 um2 for ibias | 0.9 |
| switch budget | no-mismatch DNL of 0.1 LSB and INL of 0.2 LSB at every corner | |
| VREFH floor | no-mismatch DNL within 0.9 LSB and INL within 1.5 LSB (the dnl and inl rows) at every corner with VREFH at 1.5 V | |

## Design point at every corner

| corner | unit (kohm) | switch high (ohm) | switch low (ohm) | DNL, no mismatch | INL, no mismatch | DNL, worst of 40 | INL, worst of 40 | P(inl_stretch) |
|---|---|---|---|---|---|---|---|---|
| tt | 194.40 | 172.4 | 181.5 | 0.039 | 0.046 | 0.260 | 0.481 | 0.662 |
| ss_hot | 233.05 | 210.7 | 257.6 | 0.046 | 0.122 | 0.264 | 0.534 | 0.261 |
| ff_cold | 162.26 | 142.3 | 136.3 | 0.036 | 0.040 | 0.260 | 0.478 | 0.642 |
| ss_cold | 159.75 | 210.0 | 175.5 | 0.054 | 0.134 | 0.274 | 0.545 | 0.224 |
| ff_hot | 236.71 | 182.8 | 231.7 | 0.041 | 0.122 | 0.259 | 0.536 | 0.261 |
| sf | 194.40 | 184.2 | 176.6 | 0.039 | 0.043 | 0.262 | 0.480 | 0.636 |
| fs | 194.40 | 162.7 | 186.7 | 0.040 | 0.082 | 0.260 | 0.498 | 0.509 |

The worst VREFH current is 58.26 uA at code 0x82B at ff_cold, and the off switches leak 0.88 uA at most. The MSB step settles in 0.65 us rising and 0.65 us falling at ff_hot.
With VREFH at 1.5 V, the floor of the range that the partners must keep, the worst no-mismatch DNL is 0.066 LSB and INL 0.295 LSB over the corners, with partners of 0.42 um.
The area is 496 by 491 um for the DAC, of which the ringed array is 142456 um2. The VREFH rail (11.7 um of metal4) and the VREFL rail (7.2 um of metal5) run over the switch row, and the VOUT bus (11.7 um of metal4) over the array, each wide enough for 2 ohm end to end. The decoder takes one row of gates, 7.4 um in all.

## Every candidate

Each row is the longest unit of its split, resistor and width that settles and fits the area with margin.

| split | resistor | W (um) | segments x L (um) | R at tt (kohm) | sigma (%) | switch n/p/partners/L (um) | DNL, no mismatch | DNL, worst of 40 | P(dnl_mc) | INL, worst of 40 | P(inl_mc) | P(inl_stretch) | VREFH (uA) | leakage (uA) | supply (uA) | settle (us) | area (um2) | margin, supply/settle/area (%) | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2+10 | res_high_po | 0.35 | 2 x 250 | 499.7 | 0.1567 | 7/32/0.42/0.18 | 0.154 | 3.937 | 0.000 | 3.077 | 0.000 | 0.000 | 7.4 | 0.36 | 22.7 | 1.76 | 51501 | 75/2/81 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 0.69 | 3 x 255 | 362.1 | 0.0906 | 7/32/0.42/0.18 | 0.209 | 2.316 | 0.000 | 1.791 | 0.000 | 0.000 | 10.4 | 0.36 | 25.7 | 1.80 | 78969 | 71/0/71 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 1.41 | 3 x 330 | 228.9 | 0.0557 | 7/32/0.42/0.18 | 0.328 | 1.589 | 0.000 | 1.165 | 0.001 | 0.000 | 16.5 | 0.36 | 31.9 | 1.80 | 128795 | 65/0/52 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 2.85 | 4 x 275 | 125.9 | 0.0373 | 7/32/0.42/0.18 | 0.594 | 1.436 | 0.000 | 1.010 | 0.952 | 0.000 | 30.2 | 0.36 | 45.5 | 1.79 | 238218 | 49/1/12 | switch, dnl_mc, inl_mc |
| 2+10 | res_high_po | 5.73 | 2 x 365 | 41.5 | 0.0322 | 7/32/0.42/0.18 | 1.798 | 2.517 | 0.000 | 1.891 | 0.000 | 0.000 | 91.7 | 0.36 | 107.0 | 0.76 | 268478 | -19/58/1 | switch, vrefh floor, dnl_mc, inl_mc, supply |
| 2+10 | res_xhigh_po | 0.35 | 1 x 110 | 812.3 | 0.7471 | 8/32/0.42/0.18 | 0.085 | 18.789 | 0.000 | 14.624 | 0.000 | 0.000 | 4.6 | 0.36 | 19.9 | 1.73 | 34656 | 78/4/87 | dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 0.69 | 1 x 180 | 568.3 | 0.4160 | 8/32/0.42/0.18 | 0.121 | 10.429 | 0.000 | 8.143 | 0.000 | 0.000 | 6.5 | 0.36 | 21.9 | 1.70 | 41173 | 76/5/85 | switch, dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 1.41 | 1 x 280 | 413.9 | 0.2334 | 8/32/0.42/0.18 | 0.167 | 5.838 | 0.000 | 4.569 | 0.000 | 0.000 | 9.0 | 0.36 | 24.3 | 1.74 | 57460 | 73/3/79 | switch, dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 2.85 | 1 x 380 | 272.2 | 0.1409 | 8/32/0.42/0.18 | 0.253 | 3.563 | 0.000 | 2.771 | 0.000 | 0.000 | 13.7 | 0.36 | 29.0 | 1.76 | 93283 | 68/2/65 | switch, dnl_mc, inl_mc |
| 2+10 | res_xhigh_po | 5.73 | 1 x 440 | 155.2 | 0.0924 | 8/32/0.42/0.18 | 0.444 | 2.520 | 0.000 | 1.944 | 0.000 | 0.000 | 24.0 | 0.36 | 39.3 | 1.78 | 166298 | 56/1/38 | switch, dnl_mc, inl_mc |
| 3+9 | res_high_po | 0.35 | 3 x 265 | 794.3 | 0.1242 | 7/28/0.42/0.18 | 0.055 | 1.749 | 0.000 | 1.859 | 0.000 | 0.000 | 5.8 | 0.38 | 21.2 | 1.76 | 71690 | 76/2/73 | dnl_mc, inl_mc |
| 3+9 | res_high_po | 0.69 | 4 x 260 | 492.2 | 0.0777 | 7/28/0.42/0.18 | 0.087 | 1.105 | 0.019 | 1.170 | 0.009 | 0.000 | 9.5 | 0.38 | 24.9 | 1.76 | 108249 | 72/2/60 | dnl_mc, inl_mc |
| 3+9 | res_high_po | 1.41 | 4 x 290 | 268.4 | 0.0515 | 7/28/0.42/0.18 | 0.158 | 0.820 | 0.786 | 0.825 | > 0.999 | 0.000 | 17.6 | 0.38 | 33.0 | 1.76 | 169155 | 63/2/37 | switch, dnl_mc |
| 3+9 | res_high_po | 2.85 | 4 x 270 | 123.7 | 0.0376 | 7/28/0.42/0.18 | 0.341 | 0.809 | 0.869 | 0.790 | > 0.999 | 0.000 | 38.4 | 0.38 | 53.7 | 1.42 | 267493 | 40/21/1 | switch, dnl_mc |
| 3+9 | res_high_po | 5.73 | 2 x 300 | 34.1 | 0.0356 | 7/28/0.42/0.18 | 1.230 | 1.628 | 0.000 | 1.628 | 0.000 | 0.000 | 138.9 | 0.38 | 154.3 | 0.44 | 267485 | -71/76/1 | switch, vrefh floor, dnl_mc, inl_mc, supply |
| 3+9 | res_xhigh_po | 0.35 | 1 x 190 | 1402.4 | 0.5687 | 7/28/0.42/0.18 | 0.029 | 8.009 | 0.000 | 8.508 | 0.000 | 0.000 | 3.3 | 0.38 | 18.7 | 1.78 | 39502 | 79/1/85 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 0.69 | 1 x 300 | 946.9 | 0.3224 | 7/28/0.42/0.18 | 0.043 | 4.546 | 0.000 | 4.823 | 0.000 | 0.000 | 4.9 | 0.38 | 20.3 | 1.76 | 50479 | 77/2/81 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 1.41 | 1 x 410 | 605.9 | 0.1929 | 7/28/0.42/0.18 | 0.068 | 2.717 | 0.000 | 2.892 | 0.000 | 0.000 | 7.7 | 0.38 | 23.0 | 1.79 | 73384 | 74/0/73 | dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 2.85 | 2 x 235 | 336.8 | 0.1267 | 7/28/0.42/0.18 | 0.121 | 1.790 | 0.000 | 1.905 | 0.000 | 0.000 | 13.8 | 0.38 | 29.2 | 1.76 | 135498 | 68/2/50 | switch, dnl_mc, inl_mc |
| 3+9 | res_xhigh_po | 5.73 | 2 x 250 | 176.4 | 0.0866 | 7/28/0.42/0.18 | 0.232 | 1.348 | 0.000 | 1.366 | 0.000 | 0.000 | 26.3 | 0.38 | 41.7 | 1.79 | 239414 | 54/0/11 | switch, dnl_mc, inl_mc |
| 4+8 | res_high_po | 0.35 | 4 x 275 | 1098.9 | 0.1056 | 7/28/0.42/0.18 | 0.020 | 0.782 | 0.886 | 1.149 | 0.048 | 0.000 | 6.1 | 0.54 | 21.6 | 1.76 | 108810 | 76/2/60 | dnl_mc, inl_mc |
| 4+8 | res_high_po | 0.69 | 4 x 310 | 586.4 | 0.0710 | 7/28/0.42/0.18 | 0.036 | 0.534 | > 0.999 | 0.785 | > 0.999 | 0.000 | 11.6 | 0.54 | 27.1 | 1.77 | 152287 | 70/1/44 | none |
| 4+8 | res_high_po | 1.41 | 4 x 325 | 300.7 | 0.0486 | 7/28/0.42/0.18 | 0.071 | 0.396 | > 0.999 | 0.564 | > 0.999 | 0.155 | 22.8 | 0.54 | 38.3 | 1.80 | 236512 | 57/0/12 | none |
| 4+8 | res_high_po | 2.85 | 3 x 260 | 89.3 | 0.0443 | 7/28/0.42/0.18 | 0.237 | 0.522 | > 0.999 | 0.735 | > 0.999 | 0.000 | 76.9 | 0.54 | 92.4 | 0.64 | 267317 | -3/64/1 | switch, supply |
| 4+8 | res_high_po | 5.73 | 1 x 440 | 25.0 | 0.0414 | 7/28/0.42/0.18 | 0.842 | 1.081 | 0.000 | 1.579 | 0.000 | 0.000 | 274.5 | 0.54 | 290.0 | 0.21 | 240669 | -222/88/11 | switch, vrefh floor, dnl_mc, inl_mc, supply |
| 4+8 | res_xhigh_po | 0.35 | 1 x 300 | 2213.7 | 0.4527 | 7/28/0.42/0.18 | 0.009 | 3.346 | 0.000 | 4.896 | 0.000 | 0.000 | 3.0 | 0.54 | 18.6 | 1.74 | 50589 | 79/3/81 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 0.69 | 1 x 430 | 1357.0 | 0.2693 | 7/28/0.42/0.18 | 0.015 | 1.995 | 0.000 | 2.918 | 0.000 | 0.000 | 5.0 | 0.54 | 20.5 | 1.77 | 68341 | 77/2/75 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 1.41 | 2 x 250 | 739.1 | 0.1746 | 7/28/0.42/0.18 | 0.028 | 1.291 | 0.000 | 1.895 | 0.000 | 0.000 | 9.1 | 0.54 | 24.6 | 1.77 | 114729 | 73/2/58 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 2.85 | 2 x 265 | 379.7 | 0.1193 | 7/28/0.42/0.18 | 0.054 | 0.897 | 0.494 | 1.315 | 0.000 | 0.000 | 17.7 | 0.54 | 33.2 | 1.78 | 188148 | 63/1/30 | dnl_mc, inl_mc |
| 4+8 | res_xhigh_po | 5.73 | 1 x 440 | 155.2 | 0.0924 | 7/28/0.42/0.18 | 0.132 | 0.751 | 0.932 | 1.081 | 0.490 | 0.000 | 43.3 | 0.54 | 58.8 | 1.21 | 240669 | 35/33/11 | switch, dnl_mc, inl_mc |
| 5+7 | res_high_po | 0.35 | 4 x 330 | 1317.8 | 0.0963 | 7/28/0.42/0.18 | 0.008 | 0.377 | > 0.999 | 0.749 | > 0.999 | 0.000 | 8.4 | 0.88 | 24.2 | 1.78 | 185982 | 73/1/31 | none |
| 5+7 | res_high_po | 0.69 | 4 x 335 | 633.5 | 0.0683 | 7/28/0.42/0.18 | 0.017 | 0.273 | > 0.999 | 0.539 | > 0.999 | 0.267 | 17.7 | 0.88 | 33.6 | 1.68 | 248530 | 63/7/8 | none |
| 5+7 | res_high_po | 1.41 | 3 x 280 | 194.4 | 0.0605 | 7/28/0.42/0.18 | 0.054 | 0.274 | > 0.999 | 0.545 | > 0.999 | 0.224 | 58.3 | 0.88 | 74.1 | 0.65 | 268254 | 18/64/1 | none |
| 5+7 | res_high_po | 2.85 | 1 x 440 | 50.3 | 0.0587 | 7/28/0.42/0.18 | 0.208 | 0.407 | > 0.999 | 0.893 | > 0.999 | 0.000 | 225.9 | 0.88 | 241.8 | 0.18 | 218608 | -169/90/19 | switch, supply |
| 5+7 | res_high_po | 5.73 | 1 x 230 | 13.1 | 0.0577 | 7/28/0.42/0.18 | 0.795 | 0.971 | 0.000 | 2.305 | 0.000 | 0.000 | 863.9 | 0.88 | 879.8 | 0.05 | 264629 | -878/97/2 | switch, vrefh floor, dnl_mc, inl_mc, supply |
| 5+7 | res_xhigh_po | 0.35 | 1 x 440 | 3246.4 | 0.3738 | 7/28/0.42/0.18 | 0.003 | 1.458 | 0.000 | 2.903 | 0.000 | 0.000 | 3.4 | 0.88 | 19.3 | 1.80 | 78837 | 79/0/71 | dnl_mc, inl_mc |
| 5+7 | res_xhigh_po | 0.69 | 2 x 265 | 1672.9 | 0.2425 | 7/28/0.42/0.18 | 0.006 | 0.945 | 0.232 | 1.884 | 0.000 | 0.000 | 6.7 | 0.88 | 22.5 | 1.76 | 127003 | 75/2/53 | dnl_mc, inl_mc |
| 5+7 | res_xhigh_po | 1.41 | 2 x 280 | 827.7 | 0.1650 | 7/28/0.42/0.18 | 0.012 | 0.643 | 0.998 | 1.284 | 0.000 | 0.000 | 13.4 | 0.88 | 29.3 | 1.75 | 187582 | 67/3/31 | inl_mc |
| 5+7 | res_xhigh_po | 2.85 | 1 x 440 | 315.1 | 0.1310 | 7/28/0.42/0.18 | 0.032 | 0.524 | > 0.999 | 1.036 | 0.679 | 0.000 | 35.3 | 0.88 | 51.2 | 1.06 | 218608 | 43/41/19 | inl_mc |
| 5+7 | res_xhigh_po | 5.73 | 1 x 230 | 81.2 | 0.1277 | 7/28/0.42/0.18 | 0.125 | 0.588 | > 0.999 | 1.173 | 0.049 | 0.000 | 136.9 | 0.88 | 152.8 | 0.29 | 264629 | -70/84/2 | switch, inl_mc, supply |

## Kit numbers

One segment of the design point (sky130_fd_pr__res_high_po, 1.41 um by 280.16 um as netlisted) from the model files under PDK_ROOT, at every corner.

| corner | sheet (ohm/sq) | head (ohm) | body (ohm) | capacitance (fF) | sigma (%) |
|---|---|---|---|---|---|
| tt | 325.0 | 221.0 | 64579.7 | 42.15 | 0.1049 |
| ss_hot | 370.0 | 246.9 | 77436.0 | 50.55 | 0.1047 |
| ff_cold | 277.0 | 194.7 | 53893.0 | 33.88 | 0.1050 |
| ss_cold | 277.0 | 192.0 | 53058.0 | 34.41 | 0.1050 |
| ff_hot | 370.0 | 250.4 | 78654.6 | 49.77 | 0.1047 |
| sf | 325.0 | 221.0 | 64579.7 | 42.15 | 0.1049 |
| fs | 325.0 | 221.0 | 64579.7 | 42.15 | 0.1049 |

The mismatch coefficients are 2.06 %·um for res_high_po and 4.64 %·um for res_xhigh_po, 3.36 mV·um for the nfet and 5.86 mV·um for the pfet threshold.

## Method

For every split, resistor and kit width, the unit length is searched on the grid of design/sizing.toml, drawn as segments near its target length. Settling and area grow with the length, and every other row improves with it, so the sizing takes the longest unit that settles and fits with margin. At each length the switch's two conducting devices (the VREFL gate's nfet and the VREFH gate's pfet) are the pair of the grid with the least bow, the INL with no mismatch at its worst corner in the nodal solve with the switch's measured high and low states, among those that keep that DNL and INL within the switch budget at every corner. The bow is what the switch costs the INL stretch row, and a larger switch costs little else (its leakage is counted in the supply row and its cell in the area). The partners (the VREFH gate's nfet and the VREFL gate's pfet) carry no current with VREFH at VDD and VREFL at 0 V. They take the narrowest width of the grid at which the DAC still keeps the dnl and inl rows with no mismatch at every corner with VREFH at the floor of design/sizing.toml, with the high state measured at that VREFH.

The unit's value and capacitance at each corner come from the kit's resistor model. Its sigma adds the body and head mismatch of each segment. The switch states come from ngspice runs of the leg switch as the tiler draws it and Magic extracts it with its full resistance network, at every size and corner (`delrung characterise switch`), and their sigma from each state's sensitivity to the threshold of its two devices times the kit's threshold sigma.

Each candidate is then judged at every corner. The Monte Carlo draws every unit and every switch state through the nodal solve, with the same normal numbers at each corner. A draw's single failure rate for dnl_mc and inl_mc is the larger of the drawn rate and a first-order bound (the chance that any code leaves the band, summed over codes), because a rare failure cannot be seen in a few thousand draws. The chance that 40 samples all meet a row is one minus that rate, to the 40th power. The INL stretch row takes the drawn rate alone, because the summed bound is far too loose where failures are common. The VREFH current is the largest over every code and corner from the nodal solve, and the leakage is each leg's larger off-state leakage times the number of switches, at the worst corner. Settling is the exact response of the array's resistor and capacitor network, each segment a pi section as the kit models it, to the MSB step and back, with the switch at that corner's resistances, and the slowest corner is kept. The area is the bounding box of one row of ringless unit cores with two dummies inside one ring, the routing channels, the switch row and the decoder. The VREFH and VREFL rails run on metal4 and metal5 over the switch row and the VOUT bus on metal4 over the array, so they add height only where a rail is wider than the switch row. The decoder is rows of our own gates as wide as the array, each row as tall as the leg switch drawn with the decoder's device widths, holding the budget's gates for every thermometer leg.

What the sizing does not model: wire resistance outside the switch cell, the switch's own capacitance and charge injection, decoder skew, and the voltage coefficient of res_xhigh_po (taken at zero bias). ngspice applies no temperature coefficient to res_xhigh_po's body, and the sizing follows ngspice. The margins in design/sizing.toml stand for these.

## Settling model against ngspice

`cargo test --release --test settle` holds the settling model to an ngspice transient of a 4+8 network of the committed design point's unit at ss_hot, VREFH at 1.62 V and 1 pF on VOUT, with each leg's bottom driven by an ideal source or by two switches of fixed resistance. Its run on 2026-12-25, with units of 3 segments of 280 um, gave 0.77924 us in ngspice and 0.77919 us in the model for both directions, and 0.80183 and 0.80178 us falling with switches of 10 kohm (high) and 5 kohm (low), within 6.4e-5 of each other. The test's bound is 5 %.

## Bias block

ibias's core, resistor and currents are the pick of `delrung study bias` (doc/bias.md), copied into design/sizing.toml. The sizing takes the mirror units' width from the kit's mismatch for a 3 sigma of 2.10 % on IBN, split evenly between its PMOS stage (the core's diode of 2 units into one unit) and its NMOS stage (a diode unit into one unit), at the gm/Id of design/sizing.toml for a unit at 1 uA and tt.

| unit | W x L (um) | gm/Id (1/V) | threshold sigma (mV) | current-factor sigma (%) |
|---|---|---|---|---|
| pfet_01v8 | 8.72 x 16 | 8.15 | 0.496 | 0.000 |
| nfet_01v8 | 6.19 x 20 | 11.61 | 0.301 | 0.000 |

The kit's combined model set draws the threshold alone (delvto), so the current factor carries no mismatch. The units predict 2.10 % (3 sigma) on IBN and 1.48 % on IBP.
