* run at tt, ifs=1000
.option seed=2 
.temp 27
.end
