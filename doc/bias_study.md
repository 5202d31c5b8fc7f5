# Bias study

Written by `delrung study bias --design design/dac12.toml --spec signoff/dac12.limits.toml`; do not edit. doc/bias.md explains the study.

## Resistor screen

Each kit resistor in ngspice at tt, 27 C, with its body at VSS (res_high_po, res_generic_nd) or VDD (res_generic_pd, res_iso_pw). A resistor passes when its resistance at 73 mV is within 0.1 % of that at 50 mV and no 1 C step from -40 to 125 C moves it by more than 0.5 %.

| resistor | R at 50 mV (ohm) | 73 mV against 50 mV (%) | largest 1 C step (%) | passes |
|---|---|---|---|---|
| res_high_po | 23308.6 | +0.000 | 0.070 | yes |
| res_generic_nd | 11799.4 | +0.000 | 0.147 | yes |
| res_generic_pd | 20971.5 | -8.750 | 0.000 | no |
| res_iso_pw | 27417.2 | +17.709 | 21.112 | no |

## Candidates

Each core (NMOS diode W/L, partner ratio, resistor) with its resistor scaled to 2 uA at tt. The spread is the largest deviation of the resistor current from its 27 C value over -40 to 125 C, at its worst corner. The headroom is the partner's drain-source voltage over its saturation voltage, least over every corner and temperature. The mirror columns are the predicted 3 sigma of IBN with its own strong-inversion diode (this design) and, for comparison, mirrored from the core's NMOS diode at the same area.

| core and resistor | resistor (um) | core gm/Id (1/V) | spread at tt (%) | worst spread (%) | at | headroom (V) | at | IBN (%) | IBN from the core diode (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.84/1 x4 nd | 1 x 312.65 | 12.2 | +5.66 / -9.15 | 10.64 | ss_cold | 0.121 | ss_cold | 2.10 | 1.97 |
| 0.84/1 x8 nd | 1 x 440.59 | 12.2 | +5.08 / -7.59 | 8.88 | ss_cold | 0.106 | ss_cold | 2.10 | 1.97 |
| 1.25/1 x4 nd | 1 x 279.38 | 14.2 | +5.88 / -8.08 | 9.75 | ss_cold | 0.140 | ss_cold | 2.10 | 2.18 |
| 1.25/1 x8 nd | 1 x 398.28 | 14.2 | +5.42 / -6.56 | 7.95 | ss_cold | 0.123 | ss_cold | 2.10 | 2.18 |
| 1.7/1 x4 nd | 1 x 258.55 | 15.7 | +6.97 / -6.93 | 8.32 | ss_cold | 0.151 | ss_cold | 2.10 | 2.34 |
| 1.7/1 x8 nd (pick) | 1 x 371.16 | 15.7 | +6.77 / -5.74 | 7.60 | ff_hot | 0.133 | ss_cold | 2.10 | 2.34 |
| 2.5/1 x4 nd | 1 x 239.17 | 17.5 | +8.50 / -6.41 | 9.53 | ss_hot | 0.162 | ss_cold | 2.10 | 2.54 |
| 2.5/1 x8 nd | 1 x 346.72 | 17.5 | +8.44 / -5.66 | 9.24 | ff_hot | 0.144 | ss_cold | 2.10 | 2.54 |
| 5/1 x4 nd | 1 x 217.37 | 20.0 | +11.94 / -8.33 | 13.06 | ss_hot | 0.181 | ss_cold | 2.10 | 2.82 |
| 5/1 x8 nd | 1 x 319.36 | 20.0 | +11.91 / -8.16 | 12.74 | ff_hot | 0.163 | ss_cold | 2.10 | 2.83 |
| 20/1 x4 nd | 1 x 198.91 | 22.8 | +14.67 / -11.01 | 15.68 | ss_hot | 0.194 | ss_cold | 2.10 | 3.15 |
| 20/1 x8 nd | 1 x 293.88 | 22.8 | +14.36 / -10.90 | 15.06 | ss_hot | 0.176 | ss_cold | 2.10 | 3.15 |
| 0.84/1 x4 nd + 25 % high_po | 1 x 231.57 + 1.41 x 40.18 | 12.2 | +8.43 / -11.28 | 12.80 | ss_cold | 0.124 | ss_cold | 2.10 | 1.97 |
| 0.84/1 x8 nd + 25 % high_po | 1 x 327.1 + 1.41 x 56.76 | 12.2 | +7.65 / -9.66 | 10.98 | ss_cold | 0.109 | ss_cold | 2.10 | 1.97 |
| 1.25/1 x4 nd + 25 % high_po | 1 x 206.71 + 1.41 x 35.87 | 14.2 | +8.47 / -10.11 | 11.77 | ss_cold | 0.143 | ss_cold | 2.10 | 2.18 |
| 1.25/1 x8 nd + 25 % high_po | 1 x 295.78 + 1.41 x 51.32 | 14.2 | +7.86 / -8.54 | 9.93 | ss_cold | 0.125 | ss_cold | 2.10 | 2.18 |
| 1.7/1 x4 nd + 25 % high_po | 1 x 191.12 + 1.41 x 33.17 | 15.7 | +9.47 / -8.92 | 10.62 | ss_hot | 0.153 | ss_cold | 2.10 | 2.34 |
| 1.7/1 x8 nd + 25 % high_po | 1 x 275.43 + 1.41 x 47.79 | 15.7 | +9.14 / -7.69 | 10.01 | ss_hot | 0.136 | ss_cold | 2.10 | 2.34 |
| 2.5/1 x4 nd + 25 % high_po | 1 x 176.64 + 1.41 x 30.66 | 17.5 | +10.93 / -8.35 | 12.13 | ss_hot | 0.164 | ss_cold | 2.10 | 2.54 |
| 2.5/1 x8 nd + 25 % high_po | 1 x 257.02 + 1.41 x 44.59 | 17.5 | +10.75 / -7.57 | 11.68 | ss_hot | 0.146 | ss_cold | 2.10 | 2.54 |
| 5/1 x4 nd + 25 % high_po | 1 x 160.39 + 1.41 x 27.84 | 20.0 | +14.30 / -10.17 | 15.61 | ss_hot | 0.182 | ss_cold | 2.10 | 2.82 |
| 5/1 x8 nd + 25 % high_po | 1 x 236.54 + 1.41 x 41.05 | 20.0 | +14.19 / -9.96 | 15.17 | ss_hot | 0.164 | ss_cold | 2.10 | 2.83 |
| 20/1 x4 nd + 25 % high_po | 1 x 146.56 + 1.41 x 25.43 | 22.8 | +16.99 / -12.72 | 18.17 | ss_hot | 0.196 | ss_cold | 2.10 | 3.15 |
| 20/1 x8 nd + 25 % high_po | 1 x 217.51 + 1.41 x 37.75 | 22.8 | +16.63 / -12.60 | 17.48 | ss_hot | 0.177 | ss_cold | 2.10 | 3.15 |
| 0.84/1 x4 high_po | 1.41 x 158.81 | 12.2 | +16.93 / -16.80 | 19.21 | ss_cold | 0.131 | ss_cold | 2.10 | 1.97 |
| 0.84/1 x8 high_po | 1.41 x 224.34 | 12.2 | +15.57 / -15.11 | 17.29 | ss_cold | 0.116 | ss_cold | 2.10 | 1.97 |
| 1.25/1 x4 high_po | 1.41 x 141.77 | 14.2 | +16.35 / -15.35 | 17.98 | ss_cold | 0.149 | ss_cold | 2.10 | 2.18 |
| 1.25/1 x8 high_po | 1.41 x 202.84 | 14.2 | +15.30 / -13.76 | 16.36 | ss_cold | 0.131 | ss_cold | 2.10 | 2.18 |
| 1.7/1 x4 high_po | 1.41 x 131.09 | 15.7 | +17.03 / -14.07 | 18.21 | ss_cold | 0.159 | ss_cold | 2.10 | 2.34 |
| 1.7/1 x8 high_po | 1.41 x 188.92 | 15.7 | +16.36 / -12.84 | 17.09 | ss_cold | 0.141 | ss_cold | 2.10 | 2.34 |
| 2.5/1 x4 high_po | 1.41 x 121.16 | 17.5 | +18.18 / -13.37 | 19.28 | ss_hot | 0.169 | ss_cold | 2.10 | 2.54 |
| 2.5/1 x8 high_po | 1.41 x 176.27 | 17.5 | +17.76 / -12.59 | 18.60 | ss_hot | 0.151 | ss_cold | 2.10 | 2.54 |
| 5/1 x4 high_po | 1.41 x 110.01 | 20.0 | +21.27 / -14.91 | 22.58 | ss_hot | 0.187 | ss_cold | 2.10 | 2.82 |
| 5/1 x8 high_po | 1.41 x 162.24 | 20.0 | +21.04 / -14.71 | 21.99 | ss_hot | 0.169 | ss_cold | 2.10 | 2.83 |
| 20/1 x4 high_po | 1.41 x 100.51 | 22.8 | +23.80 / -17.13 | 24.97 | ss_hot | 0.200 | ss_cold | 2.10 | 3.15 |
| 20/1 x8 high_po | 1.41 x 149.19 | 22.8 | +23.41 / -17.05 | 24.22 | ss_hot | 0.181 | ss_cold | 2.10 | 3.15 |

The pick is 1.7/1 x8 nd, with a worst spread of 7.60 % at ff_hot.

## The design's bias block

Operating point of design/dac12.toml's [bias] at every corner, every output at mid-supply. The start-up current is the channel current of the branch's two devices from VDD and of its pull-down on VGP; the branch's junctions leak about as much again. The partner's VDS is the voltage the headroom is taken from.

| corner | resistor current (uA) | supply current (uA) | start-up current (nA) | partner VDS (V) | headroom (V) |
|---|---|---|---|---|---|
| tt | 2.0019 | 8.966 | 1.904e-3 | 0.4455 | 0.388 |
| ss_hot | 1.9854 | 8.897 | 1.015e-2 | 0.3587 | 0.283 |
| ff_cold | 2.0633 | 9.245 | 1.991e-3 | 0.5660 | 0.521 |
| ss_cold | 2.1830 | 9.726 | 1.630e-3 | 0.1810 | 0.133 |
| ff_hot | 1.7825 | 7.993 | 2.506e-2 | 0.3978 | 0.325 |
| sf | 2.0001 | 8.955 | 2.075e-3 | 0.4084 | 0.351 |
| fs | 2.0040 | 8.980 | 1.844e-3 | 0.4825 | 0.425 |

At tt the PMOS diode's units run at gm/Id = 8.09 /V and an IBP output at 8.12 /V, the NMOS diode at 11.70 /V and an IBN output at 11.67 /V. With the kit's mismatch these predict 2.10 % (3 sigma) on IBN and 1.48 % on IBP.
