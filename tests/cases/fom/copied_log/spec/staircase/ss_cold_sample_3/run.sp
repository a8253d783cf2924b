* run at ss_cold
.option seed=3 
.temp -40
.end
