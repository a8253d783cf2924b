* run at ss_cold
.option seed=4 
.temp -40
.end
