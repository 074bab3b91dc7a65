wurx_reference and wurx_detector at rest, with the comparator on DET and REF
.param vdd=1.2

* own supply for the comparator, so the cells' current reads apart from it
VDDRD vdd_rd 0 {vdd}
VDDCMP vdd_cmp 0 {vdd}
VRF rfin 0 0

XREF vdd_rd 0 ibias vb nbias wurx_reference
XDET vdd_rd 0 rfin vb nbias det ref wurx_detector
XCMP vdd_cmp 0 det ref ibias out wurx_comparator

* the zero-current state is also a solution, so the solver is started near the running one
.nodeset v(xref.pg)={vdd-0.45} v(nbias)=0.3 v(vb)=0.55 v(xref.vbd)=0.33 v(det)=0.22 v(ref)=0.23

.control
op

* branch currents
let core_na = 1e9*abs(@m.xref.xpm1.msky130_fd_pr__pfet_01v8_lvt[id])
let ibias_na = 1e9*(@m.xref.xib1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xref.xib2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xref.xib3.msky130_fd_pr__nfet_01v8_lvt[id])
let sink_det_na = 1e9*(@m.xdet.xsd1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xsd2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xsd3.msky130_fd_pr__nfet_01v8_lvt[id])
let sink_ref_na = 1e9*(@m.xdet.xsr1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xsr2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xsr3.msky130_fd_pr__nfet_01v8_lvt[id])
let sense_bias_na = 1e9*@m.xdet.xsb1.msky130_fd_pr__nfet_01v8_lvt[id]
let vb_branch_na = 1e9*abs(@m.xref.xvbp1.msky130_fd_pr__pfet_01v8_lvt[id])
let startup_na = 1e9*(20*abs(@m.xref.xsup1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xref.xsui.msky130_fd_pr__nfet_01v8_lvt[id]))
let idd_cells_na = -1e9*i(vddrd)
let idd_slice_na = idd_cells_na - 1e9*i(vddcmp)

* nodes
let vb_v = v(vb)
let det_v = v(det)
let ref_v = v(ref)
let tail_v = v(vdd_cmp) - v(xcmp.tail)

print core_na ibias_na sink_det_na sink_ref_na sense_bias_na vb_branch_na startup_na idd_cells_na idd_slice_na
print vb_v det_v ref_v tail_v
.endc
.end
