res_xhigh_po_0p35 segment: resistance at the run's temperature
.param vdd=1.2 length=47 drive=0.1

VDRIVE top 0 {drive}
XSEGMENT top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}

.control
op
let segment_kohm = -1e-3*v(top)/i(vdrive)
print segment_kohm
.endc
.end
