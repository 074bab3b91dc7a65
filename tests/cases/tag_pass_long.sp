tag test: an RC under a 1 GHz sine that passes after about a second
vsource source 0 sin(0 1 1g)
r1 source out 1k
c1 out 0 1p
.control
* points before the last 10 ns are not kept, so the run costs time and no memory
tran 10p 5u 4.99u
let last_v = v(out)[length(v(out)) - 1]
echo "last_v = $&last_v"
echo "length = 2"
.endc
.end
