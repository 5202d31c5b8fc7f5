MSB step settling of dac12 into 1 pF
* The code steps from 0x7FF to 0x800 at 100 ns and back at 5.1 us, through the
* linearity bench's code fixture. Each phase's final value is VOUT at its last
* time point, 5 us after its step. A step's settling time runs from the code
* edge (the code at 2047.5, where the fixture switches) to the last time VOUT
* is outside 0.5 LSB (VREFH/8192) of that final value, interpolated linearly
* to the band's edge between the two time points around it.
*
* Resolution: the time step is at most 1 ns, under 0.2 % of the sizing's
* 0.67 us. reltol 1e-6 keeps the truncation error near 1 uV at 0.9 V, against
* a band of 198 to 242 uV over the corners. A step that has not settled
* within the first half of its phase fails the run, because its final value
* would then not be final.

.param vrefh = {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

VDD vdd 0 {vdd}
VREFH vrefh 0 {vrefh}
VREFL vrefl 0 0
VCODE code 0 PWL(0 2047 100n 2047 101n 2048 5.1u 2048 5.101u 2047)
CLOAD vout 0 1p

* code fixture of the linearity bench
BSTEP step 0 V = floor((v(code) + 0.5) / 128)
BUP upper 0 V = (v(step) > 0.5 ? 1 : 0) +
+ (v(step) > 1.5 ? 1 : 0) +
+ (v(step) > 2.5 ? 1 : 0) +
+ (v(step) > 3.5 ? 1 : 0) +
+ (v(step) > 4.5 ? 1 : 0) +
+ (v(step) > 5.5 ? 1 : 0) +
+ (v(step) > 6.5 ? 1 : 0) +
+ (v(step) > 7.5 ? 1 : 0) +
+ (v(step) > 8.5 ? 1 : 0) +
+ (v(step) > 9.5 ? 1 : 0) +
+ (v(step) > 10.5 ? 1 : 0) +
+ (v(step) > 11.5 ? 1 : 0) +
+ (v(step) > 12.5 ? 1 : 0) +
+ (v(step) > 13.5 ? 1 : 0) +
+ (v(step) > 14.5 ? 1 : 0) +
+ (v(step) > 15.5 ? 1 : 0) +
+ (v(step) > 16.5 ? 1 : 0) +
+ (v(step) > 17.5 ? 1 : 0) +
+ (v(step) > 18.5 ? 1 : 0) +
+ (v(step) > 19.5 ? 1 : 0) +
+ (v(step) > 20.5 ? 1 : 0) +
+ (v(step) > 21.5 ? 1 : 0) +
+ (v(step) > 22.5 ? 1 : 0) +
+ (v(step) > 23.5 ? 1 : 0) +
+ (v(step) > 24.5 ? 1 : 0) +
+ (v(step) > 25.5 ? 1 : 0) +
+ (v(step) > 26.5 ? 1 : 0) +
+ (v(step) > 27.5 ? 1 : 0) +
+ (v(step) > 28.5 ? 1 : 0) +
+ (v(step) > 29.5 ? 1 : 0) +
+ (v(step) > 30.5 ? 1 : 0)
BLOW lower 0 V = v(code) - 128 * v(upper)
BD11 d11 0 V = (floor((v(upper) + 0.5) / 16) - 2 * floor((v(upper) + 0.5) / 32)) > 0.5 ? v(vdd) : 0
BD10 d10 0 V = (floor((v(upper) + 0.5) / 8) - 2 * floor((v(upper) + 0.5) / 16)) > 0.5 ? v(vdd) : 0
BD9 d9 0 V = (floor((v(upper) + 0.5) / 4) - 2 * floor((v(upper) + 0.5) / 8)) > 0.5 ? v(vdd) : 0
BD8 d8 0 V = (floor((v(upper) + 0.5) / 2) - 2 * floor((v(upper) + 0.5) / 4)) > 0.5 ? v(vdd) : 0
BD7 d7 0 V = (floor((v(upper) + 0.5) / 1) - 2 * floor((v(upper) + 0.5) / 2)) > 0.5 ? v(vdd) : 0
BD6 d6 0 V = (floor((v(lower) + 0.5) / 64) - 2 * floor((v(lower) + 0.5) / 128)) > 0.5 ? v(vdd) : 0
BD5 d5 0 V = (floor((v(lower) + 0.5) / 32) - 2 * floor((v(lower) + 0.5) / 64)) > 0.5 ? v(vdd) : 0
BD4 d4 0 V = (floor((v(lower) + 0.5) / 16) - 2 * floor((v(lower) + 0.5) / 32)) > 0.5 ? v(vdd) : 0
BD3 d3 0 V = (floor((v(lower) + 0.5) / 8) - 2 * floor((v(lower) + 0.5) / 16)) > 0.5 ? v(vdd) : 0
BD2 d2 0 V = (floor((v(lower) + 0.5) / 4) - 2 * floor((v(lower) + 0.5) / 8)) > 0.5 ? v(vdd) : 0
BD1 d1 0 V = (floor((v(lower) + 0.5) / 2) - 2 * floor((v(lower) + 0.5) / 4)) > 0.5 ? v(vdd) : 0
BD0 d0 0 V = (floor((v(lower) + 0.5) / 1) - 2 * floor((v(lower) + 0.5) / 2)) > 0.5 ? v(vdd) : 0

* input edges of 20 ps time constant, because a B-source's step between two
* time points has no breakpoint and stops the transient at the first gate
RE11 d11 e11 1k
CE11 e11 0 20f
RE10 d10 e10 1k
CE10 e10 0 20f
RE9 d9 e9 1k
CE9 e9 0 20f
RE8 d8 e8 1k
CE8 e8 0 20f
RE7 d7 e7 1k
CE7 e7 0 20f
RE6 d6 e6 1k
CE6 e6 0 20f
RE5 d5 e5 1k
CE5 e5 0 20f
RE4 d4 e4 1k
CE4 e4 0 20f
RE3 d3 e3 1k
CE3 e3 0 20f
RE2 d2 e2 1k
CE2 e2 0 20f
RE1 d1 e1 1k
CE1 e1 0 20f
RE0 d0 e0 1k
CE0 e0 0 20f

XDAC e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 vrefh vrefl vout vdd 0 dac12

.control
tran 1n 10.1u 0 1n
let t = time
let out = v(vout)
let points = length(t)
let index = vector(points)
let band = 0.5 * v(vrefh)[0] / 4096
let rise_edge = 100.5e-9
let fall_edge = 5.1005e-6
let half = 2.5e-6

* final values at the end of each phase
let rise_phase = (t gt rise_edge) * (t lt fall_edge)
let rise_last = vecmax(rise_phase * index)
let rise_final = out[rise_last]
let fall_phase = t gt fall_edge
let fall_last = points - 1
let fall_final = out[fall_last]
let step_lsb = (rise_final - fall_final) / (2 * band)

* last point outside the band in each phase
let rise_out = rise_phase * (abs(out - rise_final) gt band)
let fall_out = fall_phase * (abs(out - fall_final) gt band)
if vecmax(rise_out) < 0.5
  echo "settle: VOUT never left the band after the rising step"
  quit 1
end
if vecmax(fall_out) < 0.5
  echo "settle: VOUT never left the band after the falling step"
  quit 1
end
let k = vecmax(rise_out * index)
let over = abs(out[k] - rise_final) - band
let under = abs(out[k + 1] - rise_final) - band
let rise_s = t[k] + (t[k + 1] - t[k]) * over / (over - under) - rise_edge
let k = vecmax(fall_out * index)
let over = abs(out[k] - fall_final) - band
let under = abs(out[k + 1] - fall_final) - band
let fall_s = t[k] + (t[k + 1] - t[k]) * over / (over - under) - fall_edge
if rise_s > half
  echo "settle: the rising step had not settled within half of its phase"
  quit 1
end
if fall_s > half
  echo "settle: the falling step had not settled within half of its phase"
  quit 1
end

let rise_us = rise_s * 1e6
let fall_us = fall_s * 1e6
let msb_us = rise_us
if fall_us > rise_us
  let msb_us = fall_us
end
let points_run = points
echo "points = $&points_run"
echo "step_lsb = $&step_lsb"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "msb_us = $&msb_us"
.endc
.end
