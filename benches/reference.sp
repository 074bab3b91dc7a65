wurx_reference testbench: output currents, detector gate bias and supply current at rest
.param vdd=1.2 vsink=0.22 zero_na=1

* supplies
VDD vdd 0 {vdd}
VLOAD vdd_load 0 {vdd}

XDUT vdd 0 ibias vb nbias wurx_reference

* comparator bias diode, 8 pfet units on a supply of its own, so idd_na reads the reference alone
VIBIAS diode ibias 0
XDIODE1 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE2 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE3 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE4 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE5 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE6 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE7 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE8 diode diode vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* detector sink, 3 nfet units on NBIAS with the drain held near DET
VSINK sink 0 {vsink}
XSINK1 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8
XSINK2 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8
XSINK3 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8

* the zero-current state also solves the circuit, so the solver starts near the running one.
* only pins are set, because under a layout fault only labelled nets keep their names.
.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}

.csparam zero_na={zero_na}

.control
op

let ibias_na = 1e9*i(vibias)
let sink_na = -1e9*i(vsink)
let idd_na = -1e9*i(vdd)
let vb_v = v(vb)
let ibias_v = v(ibias)
let running = (ibias_na gt zero_na) and (sink_na gt zero_na)
print ibias_na sink_na idd_na vb_v ibias_v running
.endc
.end
