* deck that runs but prints only one of the figures asked for
r1 a 0 1k
v1 a 0 1
.control
set num_threads=1
op
let ut = 0.025865
print ut
.endc
.end
