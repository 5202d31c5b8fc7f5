# Thesis tables cut off inside a table header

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

[[split
msb = 3
