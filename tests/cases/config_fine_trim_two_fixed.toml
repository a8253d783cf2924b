# fixed takes 0 or 1
name = "fine-trim"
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
bits = 6
fixed = 2

[bias]
vcas = 0.74
reference_na = 49.2

[layout]
ladder_row_fingers = 8
cascode_row_fingers = 32
