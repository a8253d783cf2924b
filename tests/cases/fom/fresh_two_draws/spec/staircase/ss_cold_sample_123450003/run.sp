* run at ss_cold
.option seed=123450003 
.temp -40
.end
