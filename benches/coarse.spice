* coarse dac5: 55.35 nA at 100 nA full scale puts the nominal calibration word at 26
.param iref_ratio=0.5535
