wurx_slice one '1' bit and one '0' bit on the scaled carrier, the direct transient that the margin bench is held to
.param vdd=1.2 amp=0.06 carrier={43.3e6/32} cload=1p
.param t_rest=10u bit=100u edge=0.1u cycles=8 max_step={0.1/carrier}

.options reltol=2e-4

VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* placed as in benches/margin.sp, so a seed draws the same mismatch
XREFERENCE vdd 0 ibias vb nbias wurx_reference
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
COUT out 0 {cload}

* a '1' bit from t_rest, then a '0' bit
.param t_on={t_rest} t_off={t_rest + bit} window={cycles/carrier}
VENV env 0 pwl(0 0 {t_on} 0 {t_on + edge} 1 {t_off} 1 {t_off + edge} 0)
BRF rfin 0 v = {amp}*v(env)*sin(2*pi*{carrier}*(time - {t_on}))

.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55} v(det)=0.22 v(ref)=0.23

.csparam t_rest={t_rest} bit={bit} window={window} max_step={max_step}

.control
set noaskquit
op

let stop = t_rest + 2*bit
tran 10n $&stop 0 $&max_step
let diff = v(det) - v(ref)
let rest_from = t_rest - window
meas tran diff_rest avg diff from=$&rest_from to=$&t_rest

* DET minus REF over whole-cycle windows from mid-bit to the end of the '1' bit, the least of them kept
let least = 1
let from = t_rest + bit/2 - window/2
let last = t_rest + bit - window
while from le last
  let to = from + window
  meas tran diff_window avg diff from=$&from to=$&to
  if diff_window lt least
    let least = diff_window
  end
  let from = from + window
end
let one_end = t_rest + bit
let zero_end = t_rest + 2*bit
meas tran out_one find v(out) at=$&one_end
meas tran out_zero find v(out) at=$&zero_end
let half_v = v(half)[0]

let diff_rest_mv = 1000*diff_rest
let diff_least_mv = 1000*least
let out_high_one = out_one gt half_v
let out_high_zero = out_zero gt half_v
print diff_rest_mv diff_least_mv out_high_one out_high_zero
.endc
.end
