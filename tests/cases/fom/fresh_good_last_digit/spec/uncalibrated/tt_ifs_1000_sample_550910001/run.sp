* run at tt, ifs=1000
.option seed=550910001 
.temp 27
.end
