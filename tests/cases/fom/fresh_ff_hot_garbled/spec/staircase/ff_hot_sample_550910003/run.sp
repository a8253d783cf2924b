* run at ff_hot
.option seed=550910003 
.temp 85
.end
