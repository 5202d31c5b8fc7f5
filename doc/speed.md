# Speed of the ladder model

The thesis chose its 4+8 split after 10,200 Monte Carlo runs (section 3.3, Monte Carlo simulation of the chosen circuit). The ladder model can repeat that study with the exact per-code solve, so it matters how long a draw takes against a circuit simulation of the same network. The speed bench times both in one run:

```
cargo bench --bench speed
```

The bench (`studies/speed.rs`) draws 10,200 ladders of 4+8 with 35 kΩ units, σ = 0.1 % on every unit and ideal switches. Each draw is solved at every code and reduced to its DNL and INL extremes against the best-fit line, on one thread of the release build (`montecarlo::run` with one thread). It then writes the resistor-only deck of the study's first draw (`netlist::ladder_deck`) and times one ngspice sweep of all 4096 codes, including the deck writing, the ngspice process and the reading of the curve. ngspice runs on one thread in its own folder under target/tmp/speed. Starting ngspice on an empty deck takes about 9 ms, so nearly all of the sweep time is the analysis itself.

Nothing in the bench asserts a time. The aim is under one second for the 10,200 draws.

## Figures

Three runs in a row, on an 8-core virtual machine (`nproc` gives 8, /proc/cpuinfo names the CPU "AMD EPYC", family 25 model 1, 2.45 GHz, 512 KB cache) with a load average of about 2.0 from other builds at the time. Rust 1.95.0, ngspice 45.

| run | 10,200 draws (s) | per draw (ms) | one ngspice sweep (s) | sweep / draws |
|---|---|---|---|---|
| 1 | 0.655 | 0.064 | 0.355 | 0.54 |
| 2 | 0.595 | 0.058 | 0.321 | 0.54 |
| 3 | 0.641 | 0.063 | 0.282 | 0.44 |

So the whole thesis study takes about 0.6 s, under the one-second aim, and one ngspice sweep of a single network costs about half of it. In the time of one sweep we get about 5,000 draws. Earlier runs of the same command on the same machine, at a load average near 1, gave 0.74 to 0.88 s for the draws and 0.38 to 0.43 s for the sweep, so the figures move by about 30 % with the machine's load and only their order of magnitude should be relied on.

Every run reported the same largest |INL| over the 10,200 draws (1.1112 LSB), as it must with a fixed seed.

## The deck

The deck is a model check and not a signed-off block. Every unit is its own resistor at the drawn value, written with every digit. Each leg switch is a B-source that holds the leg's end at VREFH or VREFL behind that state's resistance, so the two states can differ and an ideal switch is just 0 Ω. One swept source drives the code in a single .dc analysis. The decoder compares at half-integer thresholds because ngspice 45 reads an integer literal such as 15 one ulp high in a B-source comparison (review R7), adds the decoded legs back up and exits with status 1 on any mismatch. The curve is written by wrdata with 17 significant digits.

`cargo test --release --test ngspice -- --nocapture` sweeps drawn ladders of 4+8, 2+3, 0+6 and 3+1 (units at σ = 0.1 %, switches drawn at 5 % around 300 Ω high and 200 Ω low, VREFH 1.2 V, VREFL 0.3 V) and a 4+8 ladder with ideal switches, and compares each curve with `Ladder::transfer` at every code. On the machine above the largest difference was 1.7e-14 of full scale, against a tolerance of 1e-6. Swapping the high and low switch states of the 4+8 ladder moves its curve by 7.2e-4 of full scale, and 0.1 % on one unit of the top thermometer leg by 2.9e-5, so either fault would fail the comparison.
