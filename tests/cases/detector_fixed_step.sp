wurx_detector shift under a 433 MHz sine stepped at 0.05 ns, the reference for benches/detector.sp
.param vdd=1.2 amp=0.05 f_rf=433e6 f_scaled=43.3e6
.param t_quiet=1.5u t_settle=20u window={44/f_scaled} step=0.05n
.param t_off={t_quiet + t_settle + window}

.options reltol=1e-4

VDD vdd 0 {vdd}

XREFERENCE vdd 0 ibias vb nbias wurx_reference
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
COUT out 0 1p

* the sine starts at t_quiet and runs to the end
VRF rfin 0 sin(0 {amp} {f_rf} {t_quiet})

.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}

.csparam t_quiet={t_quiet} t_off={t_off} window={window} step={step}

.control
set noaskquit
let rest_from = t_quiet - window
let burst_from = t_off - window
set rest_from = "$&rest_from"
set burst_from = "$&burst_from"
tran $&step $&t_off 0 $&step
meas tran det_rest avg v(det) from=$rest_from to=$&t_quiet
meas tran det_burst avg v(det) from=$burst_from to=$&t_off
let shift_mv = 1000*(det_burst - det_rest)
let det_rest_v = det_rest
print det_rest_v shift_mv
.endc
.end
