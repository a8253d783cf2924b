* run at ss_cold
.option seed=7 
.temp 27
.end
