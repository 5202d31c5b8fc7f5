# Thesis tables with a Table 12 figure that does not exist

# Section 2.2: 100 draws of every unit from a normal distribution of mean 35000 ohm
# and standard deviation 35 ohm, ideal switches, INL against the best-fit line.
# Table 1 gives the largest and smallest DNL and INL, in LSB, over the 100 draws.
[mismatch]
unit_ohm = 35000.0
sigma_ohm = 35.0
draws = 100

[[split]]
msb = 2
lsb = 10
dnl_max = 2.32
dnl_min = -2.39
inl_max = 1.41
inl_min = -1.38

[[split]]
msb = 3
lsb = 9
dnl_max = 1.50
dnl_min = -1.36
inl_max = 1.03
inl_min = -1.28

[[split]]
msb = 4
lsb = 8
dnl_max = 0.87
dnl_min = -0.74
inl_max = 0.84
inl_min = -0.88

[[split]]
msb = 5
lsb = 7
dnl_max = 0.40
dnl_min = -0.43
inl_max = 0.57
inl_min = -0.55

# Section 3.3: 10 200 circuit-simulator Monte Carlo runs of 4+8 with the leg switches
# and the compensating transmission gates. Table 12 counts the runs whose extreme falls
# in each open interval. The unit is resistor R1 of section 2.4 (Table 2, L = 140 um,
# W = 3 um), which Table 7 names for these circuits. Table 2 prints its mismatch as
# 0.00081 under a heading in percent, but the section's own relation, 1.6405 / sqrt(W L)
# percent, gives 0.080 %, so the figure is read as a fraction.
[monte_carlo]
msb = 4
lsb = 8
draws = 10200
unit_ohm = 45788.23529
sigma_relative = 0.00081

[[monte_carlo.interval]]
figure = "dnl_max"
low = 0.496
high = 0.558
count = 84

[[monte_carlo.interval]]
figure = "dnl_max"
low = 0.558
high = 0.618
count = 10

[[monte_carlo.interval]]
figure = "dnl_min"
low = -0.502
high = -0.453
count = 7

[[monte_carlo.interval]]
figure = "dnl_min"
low = -0.453
high = -0.378
count = 57

[[monte_carlo.interval]]
figure = "inl_max"
low = 0.494
high = 0.551
count = 22

[[monte_carlo.interval]]
figure = "inl_max"
low = 0.551
high = 0.638
count = 7

[[monte_carlo.interval]]
figure = "inl_median"
low = -0.630
high = -0.574
count = 4

[[monte_carlo.interval]]
figure = "inl_min"
low = -0.574
high = -0.492
count = 38
