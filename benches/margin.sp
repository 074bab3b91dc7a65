wurx_slice margin testbench: rest gap, differential shift and trip points of one mismatch draw
.param vdd=1.2 amp=0.06 carrier={43.3e6/32} cload=1p
.param t_rest=10u t_mid=50u edge=0.1u cycles=8 max_step={0.1/carrier}
.param span=15m coarse_rate=20 coarse_step=10u fine_margin=1.5m fine_rate=1 fine_step=20u hold=200u

.options reltol=2e-4

* supply
VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* the slice's cells, placed as benches/comparator.sp places them so that one seed draws the same mismatch
* in both decks
XREFERENCE vdd 0 ibias vb nbias wurx_reference
XCOMPARATOR vdd 0 inp ref ibias out wurx_comparator
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
COUT out 0 {cload}

* INP is DET plus a test level, zero through the burst and a ramp in the trip searches
EINP inp det level 0 1
VLEVEL level 0 pwl(0 0 1 0)

* burst of the carrier, an analytic sine gated by its envelope, from t_rest until a window past mid-bit
.param window={cycles/carrier} t_off={t_rest + t_mid + window/2}
VENV env 0 pwl(0 0 {t_rest} 0 {t_rest + edge} 1 {t_off} 1 {t_off + edge} 0)
BRF rfin 0 v = {amp}*v(env)*sin(2*pi*{carrier}*(time - {t_rest}))

* the reference also has a zero-current state
.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55} v(det)=0.22 v(ref)=0.23

.csparam t_rest={t_rest} t_mid={t_mid} window={window} t_off={t_off} max_step={max_step}
.csparam span={span} coarse_rate={coarse_rate} coarse_step={coarse_step} fine_margin={fine_margin}
.csparam fine_rate={fine_rate} fine_step={fine_step} hold={hold}

.control
set noaskquit

* operating point
op
let gap_op = v(ref) - v(det)
set gap_op = "$&gap_op"

* burst, with the step held to a tenth of a carrier period over the whole run
let stop = t_off + 2*window
tran 10n $&stop 0 $&max_step
let rest_from = t_rest - window
let mid_from = t_rest + t_mid - window/2
let mid_to = t_rest + t_mid + window/2
let diff = v(det) - v(ref)
meas tran diff_rest avg diff from=$&rest_from to=$&t_rest
meas tran diff_mid avg diff from=$&mid_from to=$&mid_to
let gap_now = -diff_rest
let shift_now = 1000*(diff_mid - diff_rest)
set gap_rest = "$&gap_now"
set diff_shift = "$&shift_now"

* the trip searches run without the carrier, and INP minus INN follows the ramp from low up to high and
* back, after a hold at low from the operating point. They change sources with alter, because a reset
* would load the models again, and they are solved as benches/comparator.sp solves its sweeps.
alter @venv[pwl] = [ 0 0 1 0 ]
option method=gear reltol=1e-3

* coarse search over the whole span
let low = $gap_rest - span
let high = $gap_rest + span
let top = hold + 2*span/coarse_rate
let coarse_stop = hold + 4*span/coarse_rate
alter @vlevel[pwl] = [ 0 $&low $&hold $&low $&top $&high $&coarse_stop $&low ]
tran 1u $&coarse_stop 0 $&coarse_step
let input = v(inp) - v(ref)
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran coarse_up find input at=t_up
meas tran coarse_down find input at=t_down
set coarse_up = "$&coarse_up"
set coarse_down = "$&coarse_down"

* fine search, slowly from below the lower trip point past the upper one and back
let fine_low = $coarse_down - fine_margin
let fine_high = $coarse_up + fine_margin
let low = $gap_rest + fine_low
let high = $gap_rest + fine_high
let top = hold + (fine_high - fine_low)/fine_rate
let fine_stop = hold + 2*(fine_high - fine_low)/fine_rate
alter @vlevel[pwl] = [ 0 $&low $&hold $&low $&top $&high $&fine_stop $&low ]
tran 1u $&fine_stop 0 $&fine_step
let input = v(inp) - v(ref)
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran fine_up find input at=t_up
meas tran fine_down find input at=t_down

* figures
let gap_op_mv = 1000*$gap_op
let gap_mv = 1000*$gap_rest
let diff_shift_mv = $diff_shift
let coarse_up_mv = 1000*$coarse_up
let coarse_down_mv = 1000*$coarse_down
let trip_up_mv = 1000*fine_up
let trip_down_mv = 1000*fine_down
let margin_one_mv = diff_shift_mv - gap_mv - trip_up_mv
let margin_zero_mv = gap_mv + trip_down_mv
let decided = (margin_one_mv gt 0) and (margin_zero_mv gt 0)
print gap_op_mv gap_mv diff_shift_mv coarse_up_mv coarse_down_mv
print trip_up_mv trip_down_mv margin_one_mv margin_zero_mv decided
.endc
.end
