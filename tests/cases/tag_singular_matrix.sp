tag test: two voltage sources of unequal value across one node
v1 node 0 1
v2 node 0 2
r1 node 0 1k
.control
op
let node_v = v(node)
echo "node_v = $&node_v"
.endc
.end
