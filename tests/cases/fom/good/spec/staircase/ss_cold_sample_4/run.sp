* run at ss_cold
.option seed=4 
.temp 27
.end
