off pfet_01v8_lvt leakage: gate, source and body at the supply, drain on ground
.param vdd=1.3 w=1 l=1

VSOURCE source 0 {vdd}
VGATE gate 0 {vdd}
VBODY body 0 {vdd}
VDRAIN drain 0 0
XP drain gate source body sky130_fd_pr__pfet_01v8_lvt w={w} l={l}

* the current is read at the source, because gmin across the drain junction adds about 0.1 nA at the drain
.control
op
let leakage_na = -1e9*i(VSOURCE)
print leakage_na
.endc
.end
