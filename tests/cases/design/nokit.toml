# a kit that does not exist
kit = "nokit"

[split]
msb = 4
lsb = 8

[unit]
width_um = 1.41
segments = 4
segment_length_um = 300.0

[switch]
vrefh_pfet_w_um = 16.0
vrefh_nfet_w_um = 0.42
vrefl_nfet_w_um = 4.0
vrefl_pfet_w_um = 0.42
l_um = 0.18

[driver]
nfet_w_um = 1.0
pfet_w_um = 2.0
l_um = 0.15

[decoder]
nfet_w_um = 1.0
pfet_w_um = 2.0
l_um = 0.15
