* run at tt, ifs=1000
.option seed=550910002 
.temp 27
.end
