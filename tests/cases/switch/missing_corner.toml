# The corners list ss_cold but no entry holds it.
generator = "delrung characterise switch"
spec = "signoff/dac12.limits.toml"
corners = ["tt", "ss_cold"]
load_a = [1e-6, 3e-6]
vth_step_v = 0.005
vrefh_floor_v = 1.5

[grid]
nfet_w_um = [4.0]
pfet_w_um = [17.5]
partner_w_um = [0.42]
l_um = [0.18]

[driver]
nfet_w_um = 1.0
pfet_w_um = 2.0
l_um = 0.15

[[entry]]
corner = "tt"
nfet_w_um = 4.0
pfet_w_um = 17.5
partner_w_um = 0.42
l_um = 0.18
r_high_ohm = 2.199e2
r_low_ohm = 2.227e2
r_high_floor_ohm = 310.5
leak_high_a = 2.28e-12
leak_low_a = 2.25e-12
dr_high_dvth_n = 1e-4
dr_high_dvth_p = 2.18e2
dr_low_dvth_n = 2.06e2
dr_low_dvth_p = -6e-7

