tag test: a current that reverses at its own threshold, so no operating point exists
b1 0 node i = v(node) < 0.5 ? 1u : -1u
r1 node 0 1g
.control
op
let node_v = v(node)
echo "node_v = $&node_v"
.endc
.end
