# Test input: a 6+6 split.
# Input of `delrung size`. The limits are the specification's; this file holds
# the margins the sizing keeps to them, the budgets of the parts that are not
# drawn yet, and the grid it searches.
spec = "signoff/dac12.limits.toml"
splits = [2, 3, 4, 6]
resistors = ["res_high_po", "res_xhigh_po"]

# Fraction of each limit a candidate may use, and the least chance that every
# one of the 40 samples of dnl_mc and inl_mc meets its row. The margins cover
# what the sizing does not model: wire resistance, the switches' contact
# resistance and the extracted wiring capacitance.
[margin]
supply = 0.9
settle = 0.9
area = 0.9
probability = 0.99

# ibias is not designed yet: its current and area are the architecture's
# estimates. The switches may cost 0.1 LSB of DNL and 0.2 LSB of INL with no
# mismatch at any corner. The decoder is estimated at four gates of about
# 12 um2 per thermometer leg, and the routing at one track per leg and ladder
# node above and below the array, 2 um apart so that a 700 um metal3 strap
# stays under 28 ohm. The settle row's load is 1 pF.
[budget]
bias_ua = 15.0
bias_area_um2 = 25000.0
switch_dnl_lsb = 0.1
switch_inl_lsb = 0.2
decoder_gates_per_leg = 4.0
decoder_gate_width_um = 2.0
route_pitch_um = 2.0
shared_wire_ohm = 2.0
load_pf = 1.0

# Units are drawn as segments near 300 um, the length the unit cell is drawn
# and extracted at now.
[search]
segment_target_um = 300.0
length_step_um = 10.0
min_length_um = 100.0
draws = 4000
seed = 1

# Switch devices stay at L = 0.18 um or longer because they leak from VREFH
# at ff_hot.
[switch]
nfet_w_um = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0]
pfet_w_um = [4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 17.5, 20.0, 24.0, 28.0, 32.0]
partner_w_um = [0.42]
l_um = [0.18, 0.25, 0.35, 0.5]
vrefh_floor_v = 1.5

[driver]
nfet_w_um = 1.0
pfet_w_um = 2.0
l_um = 0.15

[decoder]
nfet_w_um = 1.0
pfet_w_um = 2.0
l_um = 0.15

[bias]
reference_ua = 2.0
output_ua = 1.0
core_w_um = 1.7
core_l_um = 1.0
core_ratio = 8
pfet_l_um = 16.0
nfet_l_um = 20.0
pfet_gm_id = 8.15
nfet_gm_id = 11.61
mirror_3sigma_pct = 2.1

[[bias.resistor]]
device = "res_generic_nd"
w_um = 1.0
l_um = 371.0
