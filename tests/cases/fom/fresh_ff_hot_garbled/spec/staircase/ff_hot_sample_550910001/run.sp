* run at ff_hot
.option seed=550910001 
.temp 85
.end
