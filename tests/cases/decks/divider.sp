* divider with a known answer
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
op
let half = v(out)
echo "$&half" > divider.txt
.endc
.end
