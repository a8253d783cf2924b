* run at tt
.option seed=550910002 
.temp 27
.end
