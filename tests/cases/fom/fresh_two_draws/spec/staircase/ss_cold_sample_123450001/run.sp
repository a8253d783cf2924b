* run at ss_cold
.option seed=123450001 
.temp -40
.end
