* fine-trim dac5: 49.20 nA at 100 nA full scale puts the nominal calibration word at 16
.param iref_ratio=0.492
