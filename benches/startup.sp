Start-up bench of ibias
* Three copies of ibias, every output at mid-supply of its own supply. XB1's
* supply ramps from 0 V in 10 us. XB2's is up from the start while its core
* is held with no current, VGP at VDD and VGN, VND and VR at 0 V, until the
* transient begins (.ic, so that the start-up branch alone must pull it
* out). XB3 runs at its operating point throughout. The resistor current
* goes as the voltage on VR, so each copy's current against its operating
* value is v(VR) over XB3's. time_us is the last time the current is more
* than 5 % from that value, once for the ramp and once from that held
* state; a copy that is still outside the band at 200 us fails the run. The
* deck reads VGP, VGN, VND and VR of ibias by their schematic names.

VDD1 vdd1 0 PWL(0 0 10u {vdd})
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}

* XB1's outputs follow half its ramping supply
E1 mid1 0 vdd1 0 0.5
VMID mid 0 {vdd/2}

XB1 mid1 mid1 mid1 mid1 mid1 mid1 mid1 mid1 vdd1 0 ibias
XB2 mid mid mid mid mid mid mid mid vdd2 0 ibias
XB3 mid mid mid mid mid mid mid mid vdd3 0 ibias

.ic v(xb2.vgp)={vdd} v(xb2.vgn)=0 v(xb2.vnd)=0 v(xb2.vr)=0

.control
tran 20n 200u
let ramp = abs(v(xb1.vr) / v(xb3.vr) - 1)
let held = abs(v(xb2.vr) / v(xb3.vr) - 1)
let last = length(ramp) - 1
if held[last] > 0.05
  echo "Error: startup: the copy from the zero-current state is outside 5 % at 200 us"
  quit 1
end
if ramp[last] > 0.05
  echo "Error: startup: the ramped copy is outside 5 % at 200 us"
  quit 1
end
meas tran ramp_s when ramp=0.05 cross=last
meas tran held_s when held=0.05 cross=last
let time_us = ramp_s * 1e6
print time_us
let time_us = held_s * 1e6
print time_us
let core_vds_v = v(xb3.vgp)[last] - v(xb3.vr)[last]
print core_vds_v
.endc
.end
