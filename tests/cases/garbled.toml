# a table left open
kit = "sky130A"
bits = 5
[unit
width = 6.0
