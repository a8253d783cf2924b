* run at ss_cold
.option seed=550910004 
.temp -40
.end
