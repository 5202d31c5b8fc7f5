Leg switch on-resistance in both states
* Two load currents per state, so that the off gate's leakage cancels in the difference.

VDD vdd 0 {vdd}
VREFH vrefh 0 {vdd}
VREFL vrefl 0 0
VHIGH dhigh 0 {vdd}
VLOW dlow 0 0

* high state, current drawn from OUT
XH1 dhigh vrefh vrefl h1 vdd 0 leg_switch
XH3 dhigh vrefh vrefl h3 vdd 0 leg_switch
IH1 h1 0 1u
IH3 h3 0 3u

* low state, current pushed into OUT
XL1 dlow vrefh vrefl l1 vdd 0 leg_switch
XL3 dlow vrefh vrefl l3 vdd 0 leg_switch
IL1 0 l1 1u
IL3 0 l3 3u

.control
op
let r_high = (v(h1) - v(h3)) / 2e-6
let r_low = (v(l3) - v(l1)) / 2e-6
let r_diff = abs(r_high - r_low)
echo "r_high_ohm = $&r_high"
echo "r_low_ohm = $&r_low"
echo "r_diff_ohm = $&r_diff"
.endc
.end
