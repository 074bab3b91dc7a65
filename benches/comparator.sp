wurx_comparator testbench: trip points, hysteresis, offset and delay into the rated load
.param vdd=1.2 vcm=0.3 ibias=25n cload=1p
.param mode=0 rest=-60m approach=1u first=-60m step=1m hold=200u levels=120
.param ramp_low=-10m ramp_high=10m ramp_rate=1
.param low=0 high=0 t_settle=50u t_edge=100u

.options method=gear

* supply, bias and common mode
VDD vdd 0 {vdd}
IBIAS ibias 0 {ibias}
VCM cm 0 {vcm}
EHALF half 0 vdd 0 0.5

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

XDUT vdd 0 inp inn ibias out wurx_comparator
CLOAD out 0 {cload}

.control
set noaskquit
set overdrive = 10m
set ramp_rate = 1

* coarse sweep, 1 mV levels of 200 us, up and back down.
* a crossing time is only known to within the largest step, so it is moved on by one step before
* the level is found, and a level that switched within that step of its end counts as the next.
tran 1u 48.2m 0 20u
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
let level_up = -60m + 1m*(120 - abs(floor((t_up - 1u + 20u)/200u) - 120))
let level_down = -60m + 1m*(120 - abs(floor((t_down - 1u + 20u)/200u) - 120))
set coarse_up = "$&level_up"
set coarse_down = "$&level_down"

* fine sweep up from the settled low state: a 2 ms approach, then 50 uV levels of 500 us.
* a level is read at its end, so the trip lies half a level below the one that switched.
let rest_level = $coarse_down - 5m
let first_level = $coarse_up - 2.5m
alterparam rest = $&rest_level
alterparam approach = 2m
set fine_first = "$&first_level"
alterparam first = $&first_level
alterparam step = 50u
alterparam hold = 500u
alterparam levels = 80
reset
tran 2u 42.5m 0 50u
meas tran t_up when v(out)=v(half) rise=1
if t_up < 2m
  echo "Error: the fine upward sweep switched during its approach"
end
let trip = 1000*($fine_first + 50u*floor((t_up - 2m + 50u)/500u) - 25u)
set trip_up = "$&trip"

* fine sweep down from the settled high state
let rest_level = $coarse_up + 5m
let first_level = $coarse_down + 2.5m
alterparam rest = $&rest_level
set fine_first = "$&first_level"
alterparam first = $&first_level
alterparam step = -50u
reset
tran 2u 42.5m 0 50u
meas tran t_down when v(out)=v(half) fall=1
if t_down < 2m
  echo "Error: the fine downward sweep switched during its approach"
end
let trip = 1000*($fine_first - 50u*floor((t_down - 2m + 50u)/500u) + 25u)
set trip_down = "$&trip"

* slow triangular ramp, 1 mV per ms, 4 mV past each trip point
let ramp_from = $trip_down/1000 - 4m
let ramp_to = $trip_up/1000 + 4m
let t_stop = 2*(ramp_to - ramp_from)/$ramp_rate
alterparam mode = 1
alterparam ramp_low = $&ramp_from
alterparam ramp_high = $&ramp_to
alterparam ramp_rate = $ramp_rate
reset
tran 2u $&t_stop 0 20u
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran ramp_up find v(vin) at=t_up
meas tran ramp_down find v(vin) at=t_down
let ramp_offset = 500*(ramp_up + ramp_down)
let ramp_width = 1000*(ramp_up - ramp_down)
set offset_ramp = "$&ramp_offset"
set hysteresis_ramp = "$&ramp_width"

* a step to 10 mV beyond the upper trip point at 50 us, and back to 10 mV beyond the lower one at 150 us
let low_level = $trip_down/1000 - $overdrive
let high_level = $trip_up/1000 + $overdrive
alterparam mode = 2
alterparam low = $&low_level
alterparam high = $&high_level
reset
tran 10n 250u 0 200n
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1

* figures
let trip_up_mv = $trip_up
let trip_down_mv = $trip_down
let offset_mv = ($trip_up + $trip_down)/2
let hysteresis_mv = $trip_up - $trip_down
let offset_ramp_mv = $offset_ramp
let hysteresis_ramp_mv = $hysteresis_ramp
let delay_rise_us = 1e6*(t_rise - 50u)
let delay_fall_us = 1e6*(t_fall - 150u)
let delay_us = max(delay_rise_us, delay_fall_us)
print trip_up_mv trip_down_mv offset_mv hysteresis_mv
print offset_ramp_mv hysteresis_ramp_mv
print delay_rise_us delay_fall_us delay_us
.endc
.end
