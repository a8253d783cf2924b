* run at ss_cold
.option seed=123450002 
.temp -40
.end
