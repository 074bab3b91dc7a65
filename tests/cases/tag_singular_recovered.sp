tag test: a node held by capacitors only, which the transient operating point recovers
vsource source 0 1
c1 source node 1p
c2 node 0 1p
.control
op
let node_v = v(node)
echo "node_v = $&node_v"
.endc
.end
