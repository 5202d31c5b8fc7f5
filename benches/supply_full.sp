Largest VREFH current of dac12 over every code
* The code is swept from 0 to 4095 through the linearity bench's code fixture,
* with VREFH at the corner's VDD and VOUT unloaded. The VREFH current includes
* the leakage of every off VREFH gate. At code 0 every leg is low, so all of
* that code's VREFH current is leakage. The current of every code is written
* to current.txt in the run folder.

.param vrefh = {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

VDD vdd 0 {vdd}
VREFH vrefh 0 {vrefh}
VREFL vrefl 0 0
VCODE code 0 0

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
BENC enc 0 V = 2048 * (v(d11) > v(vdd) / 2 ? 1 : 0) +
+ 1024 * (v(d10) > v(vdd) / 2 ? 1 : 0) +
+ 512 * (v(d9) > v(vdd) / 2 ? 1 : 0) +
+ 256 * (v(d8) > v(vdd) / 2 ? 1 : 0) +
+ 128 * (v(d7) > v(vdd) / 2 ? 1 : 0) +
+ 64 * (v(d6) > v(vdd) / 2 ? 1 : 0) +
+ 32 * (v(d5) > v(vdd) / 2 ? 1 : 0) +
+ 16 * (v(d4) > v(vdd) / 2 ? 1 : 0) +
+ 8 * (v(d3) > v(vdd) / 2 ? 1 : 0) +
+ 4 * (v(d2) > v(vdd) / 2 ? 1 : 0) +
+ 2 * (v(d1) > v(vdd) / 2 ? 1 : 0) +
+ 1 * (v(d0) > v(vdd) / 2 ? 1 : 0)

XDAC d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vrefh vrefl vout vdd 0 dac12

.control
dc VCODE 0 4095 1
let codes = length(v(code))
if codes <> 4096
  echo "supply: the sweep gave $&codes codes, not 4096"
  quit 1
end
let code_error = vecmax(abs(v(enc) - v(code)))
if code_error > 0
  echo "supply: the fixture drove a code other than the swept one"
  quit 1
end

* first code of the largest current
let current = -i(VREFH)
let largest = vecmax(current)
let hit = current ge largest
let vrefh_code = vecmin(hit * v(code) + (1 - hit) * 1e9)
let vrefh_ua = largest * 1e6
let leak_na = current[0] * 1e9

set numdgt = 16
set wr_singlescale
wrdata current.txt current
echo "codes = $&codes"
echo "vrefh_ua = $&vrefh_ua"
echo "vrefh_code = $&vrefh_code"
echo "leak_na = $&leak_na"
.endc
.end
