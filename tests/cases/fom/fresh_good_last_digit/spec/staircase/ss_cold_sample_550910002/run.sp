* run at ss_cold
.option seed=550910002 
.temp -40
.end
