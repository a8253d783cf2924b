* fine-trim dac5: 49.20 nA at 100 nA full scale puts the nominal calibration word at 16
.param iref_ratio=0.492
* the trim search reads codes 15 and 16 at that word
.param nominal_word=16
