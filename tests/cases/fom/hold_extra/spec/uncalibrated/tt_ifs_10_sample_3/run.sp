* run at tt, ifs=10
.option seed=3 
.temp 27
.end
