* run at tt
.option seed=1 
.end
