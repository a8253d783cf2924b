* run at tt
.temp 27
.end
