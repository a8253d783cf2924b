* run at ss_cold
.option seed=550910003 
.temp -40
.end
