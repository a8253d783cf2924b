# the plan's starting sizes: series units narrowed to 0.85
kit = "sky130A"
bits = 5
[unit]
width = 6.0
length = 6.0
fingers = 2
[series]
factor = 0.85
[cascode]
width = 0.5
length = 1.0
[switch]
width = 0.42
length = 0.5
