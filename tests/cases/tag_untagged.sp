tag test: a control block that ends with a status of its own after a clean run
vsource source 0 1
r1 source out 1k
r2 out 0 1k
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
quit 3
.endc
.end
