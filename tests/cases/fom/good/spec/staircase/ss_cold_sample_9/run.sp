* run at ss_cold
.option seed=9 
.temp 27
.end
