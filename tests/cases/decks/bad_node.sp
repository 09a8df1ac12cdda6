* a vector of a node that does not exist
v1 in 0 1
r1 in 0 1k
.control
set num_threads=1
op
let level = v(nowhere)
.endc
.end
