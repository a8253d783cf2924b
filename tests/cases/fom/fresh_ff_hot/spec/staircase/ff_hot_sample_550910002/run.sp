* run at ff_hot
.option seed=550910002 
.temp 85
.end
