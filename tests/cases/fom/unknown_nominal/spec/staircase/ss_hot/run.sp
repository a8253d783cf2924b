* run at ss_hot
.option seed=1 
.end
