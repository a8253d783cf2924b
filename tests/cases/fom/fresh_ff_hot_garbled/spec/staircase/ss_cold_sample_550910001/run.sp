* run at ss_cold
.option seed=550910001 
.temp -40
.end
