wurx_comparator testbench: trip points, hysteresis, offset and delay into the rated load, around the REF of wurx_detector
.param vdd=1.2 vcm=0 ibias=0 cload=1p
.param mode=0 rest=-60m approach=1u first=-60m step=1m hold=200u levels=120 max_step=20u
.param fine_approach=2m fine_step=50u fine_hold=500u fine_levels=80 fine_max_step=50u
.param fine_rest_margin=5m fine_start_margin=2.5m
.param ramp_low=-10m ramp_high=10m ramp_rate=1 ramp_margin=4m
.param low=0 high=0 t_settle=50u t_edge=100u overdrive=10m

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

* differential input: mode 0 is a stepped sweep up and back down, mode 1 a triangular ramp,
* mode 2 a level that the pulse below lifts for t_edge
BVIN base 0 v = {mode} < 0.5
+ ? (time < {approach} ? {rest} + ({first} - {rest})*time/{approach}
+    : {first} + {step}*({levels} - abs(floor((time - {approach})/{hold}) - {levels})))
+ : ({mode} < 1.5
+    ? (time < ({ramp_high} - {ramp_low})/{ramp_rate} ? {ramp_low} + {ramp_rate}*time
+       : 2*{ramp_high} - {ramp_low} - {ramp_rate}*time)
+    : {low})
VSTEP vin base pulse(0 {high - low} {t_settle} 1n 1n {t_edge} 1)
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
.csparam approach={approach} first={first} step={step} hold={hold} levels={levels} max_step={max_step}
.csparam fine_approach={fine_approach} fine_step={fine_step} fine_hold={fine_hold} fine_levels={fine_levels}
.csparam fine_max_step={fine_max_step} fine_rest_margin={fine_rest_margin} fine_start_margin={fine_start_margin}
.csparam ramp_rate={ramp_rate} ramp_margin={ramp_margin} t_settle={t_settle} t_edge={t_edge} overdrive={overdrive}

.control
set noaskquit

* bias at rest, passed on as a variable because the transients start new plots
op
let bias_na = 1e9*i(vbias)
let cm_op = v(cm)
set bias = "$&bias_na"
set common = "$&cm_op"

* reset evaluates the .csparam vectors again, so the coarse ones are read only before the first
* alterparam.

* coarse sweep, up and back down
* a crossing time is only known to within the largest step, so it is moved on by one step before
* the level is found, and a level that switched within that step of its end counts as the next.
let coarse_stop = approach + hold*(2*levels + 1)
tran 1u $&coarse_stop 0 $&max_step
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran cm_high max v(cm)
meas tran cm_low min v(cm)
let drift = 1000*max(cm_high - $common, $common - cm_low)
set cm_drift = "$&drift"
let level_up = first + step*(levels - abs(floor((t_up - approach + max_step)/hold) - levels))
let level_down = first + step*(levels - abs(floor((t_down - approach + max_step)/hold) - levels))
set coarse_up = "$&level_up"
set coarse_down = "$&level_down"

* fine sweep up from the settled low state
* a level is read at its end, so the trip lies half a level below the one that switched.
let rest_level = $coarse_down - fine_rest_margin
let first_level = $coarse_up - fine_start_margin
let fine_stop = fine_approach + fine_hold*(fine_levels + 1)
set fine_stop = "$&fine_stop"
alterparam rest = $&rest_level
alterparam approach = $&fine_approach
set fine_first = "$&first_level"
alterparam first = $&first_level
alterparam step = $&fine_step
alterparam hold = $&fine_hold
alterparam levels = $&fine_levels
reset
tran 2u $fine_stop 0 $&fine_max_step
meas tran t_up when v(out)=v(half) rise=1
if t_up < fine_approach
  echo "Error: the fine upward sweep switched during its approach"
end
let trip = 1000*($fine_first + fine_step*floor((t_up - fine_approach + fine_max_step)/fine_hold) - fine_step/2)
set trip_up = "$&trip"

* fine sweep down from the settled high state
let rest_level = $coarse_up + fine_rest_margin
let first_level = $coarse_down + fine_start_margin
alterparam rest = $&rest_level
set fine_first = "$&first_level"
alterparam first = $&first_level
alterparam step = -$&fine_step
reset
tran 2u $fine_stop 0 $&fine_max_step
meas tran t_down when v(out)=v(half) fall=1
if t_down < fine_approach
  echo "Error: the fine downward sweep switched during its approach"
end
let trip = 1000*($fine_first - fine_step*floor((t_down - fine_approach + fine_max_step)/fine_hold) + fine_step/2)
set trip_down = "$&trip"

* slow triangular ramp past both trip points
let ramp_from = $trip_down/1000 - ramp_margin
let ramp_to = $trip_up/1000 + ramp_margin
let ramp_stop = 2*(ramp_to - ramp_from)/ramp_rate
alterparam mode = 1
alterparam ramp_low = $&ramp_from
alterparam ramp_high = $&ramp_to
reset
tran 2u $&ramp_stop 0 20u
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran ramp_up find v(vin) at=t_up
meas tran ramp_down find v(vin) at=t_down
let ramp_offset = 500*(ramp_up + ramp_down)
let ramp_width = 1000*(ramp_up - ramp_down)
set offset_ramp = "$&ramp_offset"
set hysteresis_ramp = "$&ramp_width"

* overdriven step up and back down
let low_level = $trip_down/1000 - overdrive
let high_level = $trip_up/1000 + overdrive
let step_stop = t_settle + 2*t_edge
alterparam mode = 2
alterparam low = $&low_level
alterparam high = $&high_level
reset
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
