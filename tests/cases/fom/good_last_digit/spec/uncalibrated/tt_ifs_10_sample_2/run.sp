* run at tt, ifs=10
.option seed=2 
.temp 27
.end
