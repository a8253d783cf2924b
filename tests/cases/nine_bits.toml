# nine bits, over the eight that the tiler builds
kit = "sky130A"
bits = 9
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
length = 0.5
