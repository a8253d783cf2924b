# Only the precision row, so the count at 10 nA and 1 uA full scale is unknown.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "precision_w31"
figure = "staircase.iout_w31"
statistic = "sigma"
max = 2.0833
samples = 3
