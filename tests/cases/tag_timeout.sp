tag test: a transient of a hundred million steps, for the time-out guard
vsource source 0 sin(0 1 1g)
r1 source out 1k
c1 out 0 1p
.control
* points before the last 10 ns are not kept, so the run costs time and no memory
tran 1p 100u 99.99u
let last_v = v(out)[length(v(out)) - 1]
echo "last_v = $&last_v"
.endc
.end
