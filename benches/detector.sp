wurx_detector testbench: shift of DET under a 433 MHz burst and under the same burst at 43.3 MHz
.param vdd=1.2 amp=0.05 amp_scaled={amp} probe=0
.param f_rf=433e6 f_scaled=43.3e6 carrier={f_rf} level={amp}
.param t_quiet=1.5u t_settle=20u window={44/f_scaled} t_edge=5n max_step=0.25n
.param t_rest=500u rest_step=100n

.options reltol=1e-4

VDD vdd 0 {vdd}

XREFERENCE vdd 0 ibias vb nbias wurx_reference
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
COUT out 0 1p

* burst of the carrier, an analytic sine gated by its envelope
.param t_off={t_quiet + t_settle + window}
VENV env 0 pwl(0 0 {t_quiet} 0 {t_quiet + t_edge} 1 {t_off} 1 {t_off + t_edge} 0)
BRF rfin 0 v = {level}*v(env)*sin(2*pi*{carrier}*time)

* DET and REF are all that the figures read
.save v(det) v(ref)

* the reference also has a zero-current state
.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}

.csparam probe={probe} amp={amp} amp_scaled={amp_scaled} f_rf={f_rf} f_scaled={f_scaled} window={window}
.csparam t_quiet={t_quiet} t_off={t_off} max_step={max_step} t_rest={t_rest} rest_step={rest_step}

.control
set noaskquit

* operating point
op
let det_op = v(det)
let gap_op = v(ref) - v(det)
set det_op = "$&det_op"
set gap_op = "$&gap_op"

* extracted netlists renumber their devices, so MD is probed only on the schematic
if probe
  let md_id = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]
  let md_gm = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let md_cgg = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdetector.xmd2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdetector.xmd3.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let n_ut = md_id/md_gm
  set n_ut = "$&n_ut"
  set cgg = "$&md_cgg"
end

* both carriers must fit the window in whole cycles, or the ripple reads into the average
let cycles = window*f_rf
let cycles_scaled = window*f_scaled
let whole = (abs(cycles - floor(cycles + 0.5)) le 1e-6*cycles) and (abs(cycles_scaled - floor(cycles_scaled + 0.5)) le 1e-6*cycles_scaled)
if whole
  let rest_from = t_quiet - window
  let burst_from = t_off - window
  let settled_from = t_rest - window
  let scaled_step = max_step*f_rf/f_scaled
  set rest_from = "$&rest_from"
  set burst_from = "$&burst_from"
  set settled_from = "$&settled_from"
  set scaled_step = "$&scaled_step"

  * quiet run
  * with sign-off's gmin the transient can settle away from the operating point (F4), so each
  * shift is taken less the quiet run's own change over the same interval.
  alterparam level = 0
  reset
  tran 10n $&t_rest 0 $&rest_step
  meas tran det_quiet_rest avg v(det) from=$rest_from to=$&t_quiet
  meas tran det_quiet_burst avg v(det) from=$burst_from to=$&t_off
  meas tran det_settled avg v(det) from=$settled_from to=$&t_rest
  let drift = 1000*(det_quiet_burst - det_quiet_rest)
  set drift = "$&drift"
  set det_settled = "$&det_settled"

  * 433 MHz burst
  alterparam level = $&amp
  reset
  tran 1n $&t_off 0 $&max_step
  meas tran det_rest avg v(det) from=$rest_from to=$&t_quiet
  meas tran det_burst avg v(det) from=$burst_from to=$&t_off
  let shift = 1000*(det_burst - det_rest) - ($drift)
  set det_rest = "$&det_rest"
  set shift = "$&shift"

  * 43.3 MHz burst
  * in one transient a second burst 50 us after the first read 2.2 % more shift at tt, because DET
  * still sat 0.36 mV under its rest level, so this burst starts again from the operating point.
  alterparam carrier = $&f_scaled
  alterparam level = $&amp_scaled
  reset
  tran 10n $&t_off 0 $scaled_step
  meas tran det_rest_scaled avg v(det) from=$rest_from to=$&t_quiet
  meas tran det_scaled avg v(det) from=$burst_from to=$&t_off

  * figures
  let det_op_v = $det_op
  let det_rest_v = $det_rest
  let det_settled_v = $det_settled
  let drift_mv = $drift
  let gap_op_mv = 1000*$gap_op
  print det_op_v det_rest_v det_settled_v drift_mv gap_op_mv
  if probe
    let n_ut_mv = 1000*$n_ut
    let threshold_mv = n_ut_mv*ln(4/3)
    let cgg_ff = 1e15*$cgg
    print n_ut_mv threshold_mv cgg_ff
  end
  let shift_mv = $shift
  let shift_scaled_mv = 1000*(det_scaled - det_rest_scaled) - ($drift)
  let carrier_error_pct = 100*abs(shift_scaled_mv - shift_mv)/shift_mv
  print shift_mv shift_scaled_mv carrier_error_pct
else
  echo "Error: the averaging window is not a whole number of cycles of both carriers"
end
.endc
.end
