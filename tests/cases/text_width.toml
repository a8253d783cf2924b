# a width given as text
kit = "sky130A"
bits = 5
[unit]
width = "six"
length = 6.0
[series]
factor = 0.85
[cascode]
width = 0.5
length = 1.0
[switch]
width = 0.42
length = 0.5
