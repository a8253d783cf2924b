* run at tt
.option seed=5 
.end
