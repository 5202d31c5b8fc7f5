Leg resistance from its top node in both states
* Two load currents per state, so that the off gate's leakage cancels in the
* difference. Two unit_res cells in series carry the same currents and give
* the leg's own 2R at this corner, against which the rest of the leg is taken.

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

VDD vdd 0 {vdd}
VREFH vrefh 0 {vdd}
VREFL vrefl 0 0
VHIGH dhigh 0 {vdd}
VLOW dlow 0 0

* high state, current drawn from TOP
XH1 dhigh vrefh vrefl h1 vdd 0 leg
XH3 dhigh vrefh vrefl h3 vdd 0 leg
IH1 h1 0 1u
IH3 h3 0 3u

* low state, current pushed into TOP
XL1 dlow vrefh vrefl l1 vdd 0 leg
XL3 dlow vrefh vrefl l3 vdd 0 leg
IL1 0 l1 1u
IL3 0 l3 3u

* 2R alone, from VREFH
XR1A r1 r1m 0 unit_res
XR1B r1m vrefh 0 unit_res
XR3A r3 r3m 0 unit_res
XR3B r3m vrefh 0 unit_res
IR1 r1 0 1u
IR3 r3 0 3u

.control
op
let r_high = (v(h1) - v(h3)) / 2e-6
let r_low = (v(l3) - v(l1)) / 2e-6
let r_units = (v(r1) - v(r3)) / 2e-6
let high_ppm = 1e6 * (r_high - r_units) / r_units
let low_ppm = 1e6 * (r_low - r_units) / r_units
let diff_ppm = 1e6 * abs(r_high - r_low) / r_units
echo "r_high_ohm = $&r_high"
echo "r_low_ohm = $&r_low"
echo "r_units_ohm = $&r_units"
echo "high_ppm = $&high_ppm"
echo "low_ppm = $&low_ppm"
echo "diff_ppm = $&diff_ppm"
.endc
.end
