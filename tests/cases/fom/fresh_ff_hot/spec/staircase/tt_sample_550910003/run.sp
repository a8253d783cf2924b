* run at tt
.option seed=550910003 
.temp 27
.end
