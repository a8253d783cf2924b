* run at tt
.option seed=550910001 
.temp 27
.end
