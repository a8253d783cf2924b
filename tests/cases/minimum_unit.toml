# unit fingers of exactly 0.42 um, the kit minimum
kit = "sky130A"
bits = 5
[unit]
width = 0.84
length = 6.0
fingers = 2
[series]
factor = 1.0
[cascode]
width = 0.5
length = 1.0
[switch]
width = 0.42
length = 0.5
