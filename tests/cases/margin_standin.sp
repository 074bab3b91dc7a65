margin stand-in: the slice's figures drawn from the mismatch seed, with no transistors
.param gap_mean=10 gap_sigma=0.5 shift_mean=17.4 shift_sigma=0.4 offset_mean=0 offset_sigma=0.8 hysteresis=2.1
.param skew=0 drop=0 garble=0 fail=0

vsupply supply 0 {vdd}
rload supply 0 1meg

* ngspice draws agauss again wherever a parameter that holds it is used, so each draw is taken once into a
* vector and the margins are formed in the control block, as the bench forms them from its measures
.csparam gap_mv={agauss(gap_mean, gap_sigma, 1)} diff_shift_mv={agauss(shift_mean, shift_sigma, 1)}
.csparam offset_mv={agauss(offset_mean, offset_sigma, 1)} hysteresis_mv={hysteresis}
.csparam skew={skew} drop={drop} garble={garble} fail={fail}

.control
set noaskquit
op

if fail
  let lost = v(nosuchnode)
end

let trip_up_mv = offset_mv + hysteresis_mv/2
let trip_down_mv = offset_mv - hysteresis_mv/2
let margin_one_mv = diff_shift_mv - gap_mv - trip_up_mv + skew
let margin_zero_mv = gap_mv + trip_down_mv
let decided = 0
if margin_one_mv > 0
  if margin_zero_mv > 0
    let decided = 1
  end
end

if garble
  echo "gap_mv = 1.2.3"
else
  echo "gap_mv = $&gap_mv"
end
echo "diff_shift_mv = $&diff_shift_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "margin_one_mv = $&margin_one_mv"
echo "margin_zero_mv = $&margin_zero_mv"
if drop = 0
  echo "decided = $&decided"
end
.endc
.end
