wurx_detector small-signal coupling at 433 MHz: RFIN onto MD's gate and the capacitance on DET
.param vdd=1.2 f_rf=433e6

VDD vdd 0 {vdd}

XREFERENCE vdd 0 ibias vb nbias wurx_reference
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
COUT out 0 1p

VRF rfin 0 dc 0 ac 1
IDET 0 det dc 0 ac 0

.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55}

.csparam f_rf={f_rf}

.control
set noaskquit

* MD at rest, three equal fingers
op
let md_id = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]
let md_gm = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[gm]
let md_cgg = @m.xdetector.xmd1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdetector.xmd2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdetector.xmd3.msky130_fd_pr__nfet_01v8_lvt[cgg]
let coupling = @c.xdetector.xcc.c1[capacitance]
let n_ut = md_id/md_gm
set n_ut = "$&n_ut"
set cgg = "$&md_cgg"
set coupling = "$&coupling"

* RFIN onto the gate
ac lin 1 $&f_rf $&f_rf
let gate = mag(v(xdetector.gd))
set gate = "$&gate"

* current into DET with RFIN quiet
alter @vrf[acmag] = 0
alter @idet[acmag] = 1
ac lin 1 $&f_rf $&f_rf
let det_total = 1/(2*pi*f_rf*mag(v(det)))
set det_total = "$&det_total"

* figures
let n_ut_mv = 1000*$n_ut
let cgg_ff = 1e15*$cgg
let coupling_ff = 1e15*$coupling
let gate_gain = $gate
let det_total_ff = 1e15*$det_total
print n_ut_mv cgg_ff coupling_ff gate_gain det_total_ff
.endc
.end
