* run at ss_cold
.option seed=1 
.temp -40
.end
