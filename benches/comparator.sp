wurx_comparator testbench: trip points, hysteresis, offset and delay into the rated load, around the REF of wurx_detector
.param vdd=1.2 vcm=0 ibias=0 cload=1p
.param coarse_low=-60m coarse_high=60m coarse_rate=50 coarse_max_step=20u
.param ramp_rate=2 ramp_margin=2m ramp_max_step=20u
.param fine_approach=2m fine_step=50u fine_hold=500u fine_levels=20 fine_max_step=50u
.param fine_rest_margin=5m fine_start_margin=0.5m
.param t_settle=10u t_edge=100u overdrive=10m

.options method=gear

* supply
VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* bias from wurx_reference. A positive ibias replaces it by an ideal source for bias sweeps, and the
* reference's pin is then left on 1 Tohm.
XREF vdd 0 reference vb nbias wurx_reference
RREF reference ibias {ibias > 0 ? 1e12 : 1}
IBIAS ibias 0 {ibias}
VBIAS bias ibias 0

* common mode
* the comparator's inputs hang on controlled sources, so REF carries no load of the comparator here.
* A positive vcm places the common mode at vcm instead, for runs at the ends of the input range.
VCM fixed 0 {vcm}
ECM cm fixed ref 0 {vcm > 0 ? 0 : 1}

* the reference also has a zero-current state
.nodeset v(nbias)=0.3 v(vb)=0.55 v(det)=0.22 v(ref)=0.23

* differential input, a PWL source that the control section alters for each sweep, because a reset would
* load the models again
VVIN vin 0 pwl(0 0 1 0)
EINP inp cm vin 0 0.5
EINN inn cm vin 0 -0.5

XDUT vdd 0 inp inn bias out wurx_comparator
CLOAD out 0 {cload}

* detector at rest, as wired in wurx_slice
* it is placed after the comparator so that a seed draws the comparator's mismatch as it did without
* the detector, whatever the detector holds.
XDET vdd 0 rfin vb nbias det ref wurx_detector
VRF rfin 0 0

* sweep values for the control section
.csparam coarse_low={coarse_low} coarse_high={coarse_high} coarse_rate={coarse_rate} coarse_max_step={coarse_max_step}
.csparam ramp_rate={ramp_rate} ramp_margin={ramp_margin} ramp_max_step={ramp_max_step}
.csparam fine_approach={fine_approach} fine_step={fine_step} fine_hold={fine_hold} fine_levels={fine_levels}
.csparam fine_max_step={fine_max_step} fine_rest_margin={fine_rest_margin} fine_start_margin={fine_start_margin}
.csparam t_settle={t_settle} t_edge={t_edge} overdrive={overdrive}

.control
set noaskquit

* bias at rest, passed on as a variable because the transients start new plots
op
let bias_na = 1e9*i(vbias)
let cm_op = v(cm)
set bias = "$&bias_na"
set common = "$&cm_op"

* coarse ramp over the whole input range, up from the settled low state and back down
* it reads each trip point late by the ramp's rate times the comparator's delay, at most about a millivolt,
* and only places the slow ramp.
let top = (coarse_high - coarse_low)/coarse_rate
let coarse_stop = 2*top
alter @vvin[pwl] = [ 0 $&coarse_low $&top $&coarse_high $&coarse_stop $&coarse_low ]
tran 1u $&coarse_stop 0 $&coarse_max_step
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran cm_high max v(cm)
meas tran cm_low min v(cm)
meas tran coarse_up find v(vin) at=t_up
meas tran coarse_down find v(vin) at=t_down
let drift = 1000*max(cm_high - $common, $common - cm_low)
set cm_drift = "$&drift"

* slow triangular ramp past both trip points
let ramp_from = coarse_down - ramp_margin
let ramp_to = coarse_up + ramp_margin
let top = (ramp_to - ramp_from)/ramp_rate
let ramp_stop = 2*top
alter @vvin[pwl] = [ 0 $&ramp_from $&top $&ramp_to $&ramp_stop $&ramp_from ]
tran 2u $&ramp_stop 0 $&ramp_max_step
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran ramp_up find v(vin) at=t_up
meas tran ramp_down find v(vin) at=t_down
let ramp_offset = 500*(ramp_up + ramp_down)
let ramp_width = 1000*(ramp_up - ramp_down)
set offset_ramp = "$&ramp_offset"
set hysteresis_ramp = "$&ramp_width"
set ramp_up = "$&ramp_up"
set ramp_down = "$&ramp_down"

* fine sweeps in steps held for fine_hold each, up from the settled low state just below the ramp's upper
* trip point and down from the settled high state just above its lower one
* a level is read at its end, so the trip lies half a level below the one that switched, and a crossing time
* is only known to within the largest step, so it is moved on by one step before the level is found.
let fine_stop = fine_approach + fine_hold*(fine_levels + 1)
let up_rest = $ramp_down - fine_rest_margin
let up_first = $ramp_up - fine_start_margin
let down_rest = $ramp_up + fine_rest_margin
let down_first = $ramp_down + fine_start_margin
set fine_stop = "$&fine_stop"
set up_rest = "$&up_rest"
set up_first = "$&up_first"
set down_rest = "$&down_rest"
set down_first = "$&down_first"
set directions = ( 1 -1 )
foreach direction $directions
  if $direction > 0
    set rest = $up_rest
    set first = $up_first
  else
    set rest = $down_rest
    set first = $down_first
  end
  set points = ( 0 $rest $&fine_approach $first )
  let level = 0
  while level < fine_levels
    let edge = fine_approach + (level + 1)*fine_hold
    let next = edge + 1n
    let before = $first + $direction*level*fine_step
    let after = $first + $direction*(level + 1)*fine_step
    set points = ( $points $&edge $&before $&next $&after )
    let level = level + 1
  end
  let last = $first + $direction*fine_levels*fine_step
  set points = ( $points $fine_stop $&last )
  alter @vvin[pwl] = [ $points ]
  tran 2u $fine_stop 0 $&fine_max_step
  if $direction > 0
    meas tran t_up when v(out)=v(half) rise=1
    if t_up < fine_approach
      echo "Error: the fine upward sweep switched during its approach"
    end
    let trip = 1000*($first + fine_step*floor((t_up - fine_approach + fine_max_step)/fine_hold) - fine_step/2)
    set trip_up = "$&trip"
  else
    meas tran t_down when v(out)=v(half) fall=1
    if t_down < fine_approach
      echo "Error: the fine downward sweep switched during its approach"
    end
    let trip = 1000*($first - fine_step*floor((t_down - fine_approach + fine_max_step)/fine_hold) + fine_step/2)
    set trip_down = "$&trip"
  end
end

* overdriven step up from the settled low state and back down
let low_level = $trip_down/1000 - overdrive
let high_level = $trip_up/1000 + overdrive
let step_stop = t_settle + 2*t_edge
let rise_to = t_settle + 1n
let fall_from = rise_to + t_edge
let fall_to = fall_from + 1n
alter @vvin[pwl] = [ 0 $&low_level $&t_settle $&low_level $&rise_to $&high_level $&fall_from $&high_level $&fall_to $&low_level $&step_stop $&low_level ]
tran 10n $&step_stop 0 200n
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1

* figures
let trip_up_mv = $trip_up
let trip_down_mv = $trip_down
let offset_mv = ($trip_up + $trip_down)/2
let hysteresis_mv = $trip_up - $trip_down
let offset_ramp_mv = $offset_ramp
let hysteresis_ramp_mv = $hysteresis_ramp
let delay_rise_us = 1e6*(t_rise - t_settle)
let delay_fall_us = 1e6*(t_fall - t_settle - t_edge)
let delay_us = max(delay_rise_us, delay_fall_us)
let bias_na = $bias
let cm_v = $common
let cm_drift_mv = $cm_drift
print trip_up_mv trip_down_mv offset_mv hysteresis_mv
print offset_ramp_mv hysteresis_ramp_mv
print delay_rise_us delay_fall_us delay_us
print bias_na cm_v cm_drift_mv
.endc
.end
