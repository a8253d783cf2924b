* run at tt, ifs=10
.option seed=550910001 
.temp 27
.end
