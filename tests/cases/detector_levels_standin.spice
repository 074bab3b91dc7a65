* behavioural stand-in for wurx_detector with set levels of DET and REF, for testing the comparator bench
.param standin_det=0.232 standin_ref=0.242 standin_out_ohm=100meg standin_ref_shift=0 standin_shift_at=10m

* each output sits behind standin_out_ohm, so a bench that loads DET or REF moves it. REF moves by
* standin_ref_shift over 10 us from standin_shift_at on.
.subckt wurx_detector VDD VSS RFIN VB NBIAS DET REF
RRFIN RFIN VSS 1meg
BDET det_level VSS v = min(v(VDD,VSS), {standin_det})
BREF ref_level VSS v = min(v(VDD,VSS), {standin_ref} + {standin_ref_shift}*min(max((time - {standin_shift_at})/10u, 0), 1))
RDET det_level DET {standin_out_ohm}
RREF ref_level REF {standin_out_ohm}
.ends wurx_detector
