wurx_slice recovery testbench: OUT after a strong 43.3 MHz burst, reference, detector and comparator into 1 pF
.param vdd=1.2 amp=0.5 burst=100u
.param carrier=43.3meg settle=20u edge=100n after=60u max_step=20n settle_tol=2m diff_delay=45u cload=1p

* the carrier needs a tight truncation-error control, because at the default reltol it is aliased
.options reltol=2e-4

* supply
VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* analytic carrier gated by the burst envelope, back at zero at settle + burst + 2 edge
VENV env 0 pwl(0 0 {settle} 0 {settle + edge} {amp} {settle + edge + burst} {amp} {settle + 2*edge + burst} 0)
BRF rfin 0 v = v(env)*sin({2*pi*carrier}*(time - {settle}))

* the slice's wiring
XREFERENCE vdd 0 ibias vb nbias wurx_reference
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
CLOAD out 0 {cload}

* the reference also has a zero-current state
.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}

.csparam settle={settle} edge={edge} burst={burst} after={after} max_step={max_step}
.csparam settle_tol={settle_tol} diff_delay={diff_delay}

.control
set noaskquit

* operating point, passed on as a variable because the transient starts a new plot
op
let det_op_v = v(det)
set det_op = "$&det_op_v"

let stop = settle + 2*edge + burst + after
tran 10n $&stop 0 $&max_step

* rest before the burst, OUT at the burst's end and at the stop
let stop = settle + 2*edge + burst + after
let burst_end = settle + 2*edge + burst
let rest_from = settle - 2u
let diff_at = burst_end + diff_delay
let diff = v(det) - v(ref)
meas tran det_rest avg v(det) from=$&rest_from to=$&settle
meas tran ref_rest avg v(ref) from=$&rest_from to=$&settle
meas tran det_least min v(det) from=$&burst_end to=$&stop
meas tran diff_after find diff at=$&diff_at
meas tran out_end find v(out) at=$&burst_end
let out_stop = v(out)[length(time) - 1]
let half_v = v(half)[length(time) - 1]

* figures
let det_op_v = $det_op
let det_rest_v = det_rest
let out_high_at_end = out_end gt half_v
let det_undershoot_mv = 1e3*(det_rest - det_least)
let diff_after_mv = 1e3*(diff_after - (det_rest - ref_rest))
print det_op_v det_rest_v out_high_at_end det_undershoot_mv diff_after_mv

* recovery only from a settled start and a high OUT that falls again
if abs(det_rest - det_op_v) gt settle_tol
  echo "Error: DET settled away from its operating point before the burst"
else
  if out_high_at_end eq 0
    echo "Error: OUT was not high at the end of the burst"
  else
    if out_stop gt half_v
      echo "Error: OUT did not fall after the burst"
    else
      meas tran t_fall when v(out)=v(half) fall=last
      let recovery_us = 1e6*(t_fall - burst_end)
      print recovery_us
    end
  end
end
.endc
.end
