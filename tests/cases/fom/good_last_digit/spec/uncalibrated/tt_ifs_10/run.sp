* run at tt, ifs=10
.option seed=1 
.end
