wurx_reference start-up from a supply ramp, with the detector and comparator as its load
.param vdd=1.2 ramp=1u settle=1m window=100u

* the dc value serves the operating point, the ramp the transient
VDDRD vdd_rd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDDCMP vdd_cmp 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VRF rfin 0 0

XREF vdd_rd 0 ibias vb nbias wurx_reference
XDET vdd_rd 0 rfin vb nbias det ref wurx_detector
XCMP vdd_cmp 0 det ref ibias out wurx_comparator

.nodeset v(xref.pg)={vdd-0.45} v(nbias)=0.3 v(vb)=0.55 v(xref.vbd)=0.33 v(det)=0.22 v(ref)=0.23
.csparam ramp={ramp} settle={settle} window={window}

.control
set noaskquit
save @m.xref.xpm1.msky130_fd_pr__pfet_01v8_lvt[id] v(det)

* operating point at the full supply, which must be the running state
op
let core_op_na = 1e9*abs(@m.xref.xpm1.msky130_fd_pr__pfet_01v8_lvt[id])
set core_op = "$&core_op_na"

* vectors made here stay in the operating-point plot, so the values pass to the transient as variables
let stop = ramp + settle
let max_step = min(ramp/5, 2u)
set stop = "$&stop"
set max_step = "$&max_step"
tran 10n $stop 0 $max_step

* averaged over the window that ends 1 ms after the ramp
let stop = ramp + settle
let window_start = stop - window
let core_op_na = $core_op
let core_tran = abs(@m.xref.xpm1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran core_mean avg core_tran from=$&window_start to=$&stop
meas tran core_least min core_tran from=$&window_start to=$&stop
let core_avg_na = 1e9*core_mean
let core_min_na = 1e9*core_least
let started = (core_avg_na gt 0.5*core_op_na) and (core_min_na gt 0.5*core_op_na) and (core_op_na gt 1)

print core_op_na core_avg_na core_min_na started
.endc
.end
