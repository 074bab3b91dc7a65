wurx_reference start-up testbench: IBIAS sink current after a supply ramp from 0 V
.param vdd=1.2 ramp_us=1 settle=1m window=100u vsink=0.22 zero_na=1

* the trapezoidal method rings in the capacitive part of a pin current
.options method=gear

* the dc value serves the operating point and the ramp the transient
VDD vdd 0 dc {vdd} pwl(0 0 {ramp_us*1e-6} {vdd})

XDUT vdd 0 ibias vb nbias wurx_reference

* comparator bias diode, 8 pfet units on the same supply
VIBIAS diode ibias 0
XDIODE1 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE2 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE3 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE4 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE5 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE6 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE7 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XDIODE8 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* detector sink, 3 nfet units on NBIAS
VSINK sink 0 {vsink}
XSINK1 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8
XSINK2 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8
XSINK3 sink nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2.8

* detector gate feeds on VB, 4.16 Mohm into 2 pF each as in wurx_detector
RFEEDD vb gate_det 4.16meg
CFEEDD gate_det 0 2p
RFEEDR vb gate_ref 4.16meg
CFEEDR gate_ref 0 2p

.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}
.csparam ramp_us={ramp_us} settle={settle} window={window} zero_na={zero_na}

.control
set noaskquit

* operating point at the full supply
op
let ibias_op_na = 1e9*i(vibias)
set ibias_op = "$&ibias_op_na"

* vectors made here stay in the operating-point plot, so the values pass to the transient as variables
let stop = 1e-6*ramp_us + settle
let max_step = min(2e-7*ramp_us, 2u)
set stop = "$&stop"
set max_step = "$&max_step"
tran 10n $stop 0 $max_step

* window ending 1 ms after the ramp
let stop = 1e-6*ramp_us + settle
let window_start = stop - window
let ibias_tran = i(vibias)
meas tran ibias_mean avg ibias_tran from=$&window_start to=$&stop
meas tran ibias_least min ibias_tran from=$&window_start to=$&stop

* figures
let ibias_op_na = $ibias_op
let ibias_avg_na = 1e9*ibias_mean
let ibias_min_na = 1e9*ibias_least
let started = (ibias_op_na gt zero_na) and (ibias_avg_na gt 0.5*ibias_op_na) and (ibias_min_na gt 0.5*ibias_op_na)
print ibias_op_na ibias_avg_na ibias_min_na started
.endc
.end
