# switch length of 0.145 um, just under the kit minimum of 0.15 um
kit = "sky130A"
bits = 5
[unit]
width = 6.0
length = 6.0
fingers = 2
[series]
factor = 1.0
[cascode]
width = 0.5
length = 1.0
[switch]
width = 0.42
length = 0.145
