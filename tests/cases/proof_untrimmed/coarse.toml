# configs/coarse.toml before the series trim: the output ladder has one option finger a series element, switched by LAW
name = "coarse"
kit = "sky130A"
bits = 5

[unit]
width = 6.0
length = 6.0
fingers = 2

[series]
factor = 0.84
unit_fingers = 2
element_fingers = 4

[cascode]
width = 0.5
length = 1.0

[switch]
width = 0.42
length = 0.5

[calibration]
width = 4.0
length = 6.0
fingers = 2
bits = 5
fixed = 0

[bias]
vcas = 0.74
reference_na = 55.35

[layout]
ladder_row_fingers = 8
cascode_row_fingers = 32
