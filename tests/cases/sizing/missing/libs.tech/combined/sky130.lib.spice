* cut-down model library: the model file is missing
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include ../../../parts/models_global.spice
.include continuous/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include ../../../parts/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
