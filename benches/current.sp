wurx_slice testbench: supply current at rest, from the operating point and from the supply charge
.param vdd=1.2 cload=1p t_charge=0 probe=0 tail=0

VDD vdd 0 {vdd}
VRF rfin 0 0

* the three cells as wired in wurx_slice
XREFERENCE vdd 0 ibias vb nbias wurx_reference
XDETECTOR vdd 0 rfin vb nbias det ref wurx_detector
XCOMPARATOR vdd 0 det ref ibias out wurx_comparator
CLOAD out 0 {cload}

* the reference also has a zero-current state
.nodeset v(nbias)=0.3 v(vb)=0.55 v(ibias)={vdd-0.55} v(det)=0.22 v(ref)=0.23

.csparam t_charge={t_charge} probe={probe} tail={tail}

.control
set noaskquit

* operating point
op
let idd_ua = -1e6*i(vdd)
let det_v = v(det)
let ref_v = v(ref)
let out_v = v(out)
print idd_ua det_v ref_v out_v

* gm/ID of one unit of the comparator's pair and of its mirror load, for the offset estimate. Extracted
* netlists renumber their devices, so this runs on the schematic only.
if probe
  let pair_inp = @m.xcomparator.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xcomparator.xinp1.msky130_fd_pr__pfet_01v8_lvt[id]
  let pair_inn = @m.xcomparator.xinn1.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xcomparator.xinn1.msky130_fd_pr__pfet_01v8_lvt[id]
  let load_a = @m.xcomparator.xloada1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcomparator.xloada1.msky130_fd_pr__nfet_01v8_lvt[id]
  let load_x = @m.xcomparator.xloadx1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcomparator.xloadx1.msky130_fd_pr__nfet_01v8_lvt[id]
  let pair_gm_id = (abs(pair_inp) + abs(pair_inn))/2
  let load_gm_id = (abs(load_a) + abs(load_x))/2
  print pair_gm_id load_gm_id
end

* the comparator's tail node, for the headroom of its pair. Extracted netlists may name it otherwise, so
* this runs on the schematic only.
if tail
  let tail_v = v(xcomparator.tail)
  print tail_v
end

* supply charge over a transient at rest, which must agree with the operating point
if t_charge > 0
  tran 100n $&t_charge 0 1u
  meas tran charge integ i(vdd) from=0 to=$&t_charge
  let idd_tran_ua = -1e6*charge/t_charge
  print idd_tran_ua
end
.endc
.end
