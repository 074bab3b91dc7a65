* behavioural stand-in for wurx_reference with a set IBIAS sink current and start-up shape, for testing the benches
.param standin_ibias=25n standin_peak=1 standin_drop=0 standin_final=1 standin_tau=20u
.param standin_dip_at=0 standin_dip_width=0 standin_dip=1 standin_vb=0.54 standin_nbias=0.3

* the operating point is solved at time 0, where the shape is 1, so standin_ibias is the operating value.
* after time 0 the shape holds standin_peak until standin_drop, then settles towards standin_final with
* standin_tau, and standin_dip scales it inside the optional dip.
.subckt wurx_reference VDD VSS IBIAS VB NBIAS
BSHAPE shape 0 v = time <= 0 ? 1
+ : (time < {standin_drop} ? {standin_peak}
+    : {standin_final} + (1 - {standin_final})*exp(-(time - {standin_drop})/{standin_tau}))
+ * (time > {standin_dip_at} && time < {standin_dip_at + standin_dip_width} ? {standin_dip} : 1)
BIBIAS IBIAS VSS i = {standin_ibias}*v(shape)*(1 - exp(-max(v(IBIAS,VSS), 0)/25m))
BVB VB VSS v = min(v(VDD,VSS), {standin_vb})
BNBIAS NBIAS VSS v = min(v(VDD,VSS), {standin_nbias})
.ends wurx_reference
