* run at ss_cold
.option seed=2 
.temp -40
.end
