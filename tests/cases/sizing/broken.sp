* deck that fails in its control section
r1 a 0 1k
v1 a 0 1
.control
set num_threads=1
op
let current = no_such_vector
print current
.endc
.end
