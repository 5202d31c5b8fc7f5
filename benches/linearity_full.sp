Linearity of dac12 over every code in one DC sweep
* The code source is swept from 0 to 4095. The fixture counts the thermometer
* steps of 128 codes that the code has passed, as the DAC's decoder does, with
* every threshold halfway between two counts, because ngspice 45 reads some
* integer literals such as 15 and 31 one ulp high (review R7). D[11:7] are the
* bits of that count and D[6:0] those of the rest. The bits are added back up,
* and code_error is the largest difference from the swept code. DNL and INL are
* taken against the endpoint line, and the curve is written to curve.txt in
* the run folder. VREFH follows VDD unless the parameter vrefh is given, as
* the characterisation below VDD does (review R3).

.param vrefh = {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

VDD vdd 0 {vdd}
VREFH vrefh 0 {vrefh}
VREFL vrefl 0 0
VCODE code 0 0

* code fixture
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
  echo "linearity: the sweep gave $&codes codes, not 4096"
  quit 1
end
let code_error = vecmax(abs(v(enc) - v(code)))

* endpoint line
let out = v(vout)
let lsb = (out[4095] - out[0]) / 4095
let inl = (out - out[0]) / lsb - v(code)
let dnl = (out[1,4095] - out[0,4094]) / lsb - 1

* first code of the largest magnitude; a DNL belongs to the code it steps into
let dnl_lsb = vecmax(abs(dnl))
let hit = abs(dnl) ge dnl_lsb
let dnl_code = vecmin(hit * v(code)[1,4095] + (1 - hit) * 1e9)
let dnl_signed = dnl[dnl_code - 1]
let inl_lsb = vecmax(abs(inl))
let hit = abs(inl) ge inl_lsb
let inl_code = vecmin(hit * v(code) + (1 - hit) * 1e9)
let inl_signed = inl[inl_code]
let lsb_uv = lsb * 1e6
let vrefh_v = v(vrefh)[0]

set numdgt = 16
set wr_singlescale
wrdata curve.txt v(vout)
echo "codes = $&codes"
echo "code_error = $&code_error"
echo "vrefh_v = $&vrefh_v"
echo "lsb_uv = $&lsb_uv"
echo "dnl_lsb = $&dnl_lsb"
echo "dnl_signed = $&dnl_signed"
echo "dnl_code = $&dnl_code"
echo "inl_lsb = $&inl_lsb"
echo "inl_signed = $&inl_signed"
echo "inl_code = $&inl_code"
.endc
.end
