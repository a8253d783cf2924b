* run at tt, ifs=10
.option seed=550910002 
.temp 27
.end
