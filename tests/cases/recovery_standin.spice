* behavioural stand-in for wurx_detector whose DET falls back a set delay after the carrier stops, for testing the recovery bench
.param standin_det=0.232 standin_ref=0.242 standin_shift=0.2 standin_sense=0.02 standin_delay=39u
.param standin_drift=0 standin_drift_tau=2u
.param standin_bump=0 standin_bump_from=0 standin_bump_to=0
.param standin_dip=0 standin_dip_at=0 standin_dip_to=0
.param standin_second_dip=0 standin_second_dip_at=0 standin_second_dip_to=0

* the carrier is sensed on its mean square over about one period. HOLD charges to 1 within 10 ns while
* the carrier is there and then falls by 0.5 in standin_delay, where DET drops back to rest.
.subckt wurx_detector VDD VSS RFIN VB NBIAS DET REF
BPOWER VSS power i = v(RFIN,VSS)*v(RFIN,VSS)/1meg
RPOWER power VSS 1meg
CPOWER power VSS 20f
BHOLD VSS hold i = v(power,VSS) > {standin_sense}
+ ? 1n*(1 - v(hold,VSS))/10n
+ : -1n*0.5/{standin_delay}*min(max(v(hold,VSS), 0)/1m, 1)
CHOLD hold VSS 1n

* the drift starts after the operating point and the windows are absolute times
BDET DET VSS v = {standin_det}
+ + {standin_shift}*(0.5 + 0.5*tanh((v(hold,VSS) - 0.5)/1e-4))
+ + {standin_drift}*(1 - exp(-time/{standin_drift_tau}))
+ + (time > {standin_bump_from} && time < {standin_bump_to} ? {standin_bump} : 0)
+ - (time > {standin_dip_at} && time < {standin_dip_to} ? {standin_dip} : 0)
+ - (time > {standin_second_dip_at} && time < {standin_second_dip_to} ? {standin_second_dip} : 0)
BREF REF VSS v = {standin_ref}
.ends wurx_detector
