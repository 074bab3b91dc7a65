tag test: a divider that passes
vsupply supply 0 {vdd}
x1 supply half tag_divider
.control
op
let half_v = v(half)
echo "half_v = $&half_v"
echo "length = 1"
.endc
.end
