* run at ff_hot
.option seed=1 
.end
