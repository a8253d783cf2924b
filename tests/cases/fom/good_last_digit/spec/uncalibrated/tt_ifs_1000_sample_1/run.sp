* run at tt, ifs=1000
.option seed=1 
.temp 27
.end
