* cut-down model library: every file present and readable
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include ../../../parts/models_global.spice
.include ../../../parts/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include ../../../parts/models_global.spice
.include ../../../parts/models_fet.spice
.endl tt_mm
