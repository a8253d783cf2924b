# 5.95 um calibration units at 0.965 leave option fingers of 0.415 um, under the kit minimum
name = "coarse"
kit = "sky130A"
bits = 5
[unit]
width = 6.0
length = 6.0
fingers = 2
[series]
factor = 0.965
unit_fingers = 2
element_fingers = 4
[cascode]
width = 0.5
length = 1.0
[switch]
width = 0.42
length = 0.5
[calibration]
width = 5.95
length = 6.0
fingers = 2
bits = 5
[bias]
vcas = 0.74
reference_na = 55.35
[layout]
ladder_row_fingers = 8
cascode_row_fingers = 32
