* coarse dac5: 50 nA at 100 nA full scale puts the nominal calibration word at 23, which leaves room for a reference
* 25 % high at every corner (doc/sizing.md, Calibration range)
.param iref_ratio=0.50
* the trim search reads codes 15 and 16 at that word
.param nominal_word=23
