gm/ID table check: one nfet and one pfet at a set operating point, both magnitudes positive
.param nwidth=1 nlength=1 pwidth=1 plength=1 vgs=0.3 vds=0.6 vsb=0

VGN ngate 0 {vgs}
VDN ndrain 0 {vds}
VBN 0 nbody {vsb}
XN ndrain ngate 0 nbody sky130_fd_pr__nfet_01v8_lvt w={nwidth} l={nlength}

VGP 0 pgate {vgs}
VDP 0 pdrain {vds}
VBP pbody 0 {vsb}
XP pdrain pgate 0 pbody sky130_fd_pr__pfet_01v8_lvt w={pwidth} l={plength}

.control
op
let n_id = @m.xn.msky130_fd_pr__nfet_01v8_lvt[id]
let n_gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let n_gds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
let n_gmb = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let n_cgg = @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]
let n_cgs = -@m.xn.msky130_fd_pr__nfet_01v8_lvt[cgs]
let n_cgd = -@m.xn.msky130_fd_pr__nfet_01v8_lvt[cgd]
let n_vth = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let p_id = @m.xp.msky130_fd_pr__pfet_01v8_lvt[id]
let p_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let p_gds = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
let p_gmb = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let p_cgg = @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]
let p_cgs = -@m.xp.msky130_fd_pr__pfet_01v8_lvt[cgs]
let p_cgd = -@m.xp.msky130_fd_pr__pfet_01v8_lvt[cgd]
let p_vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
print n_id n_gm n_gds n_gmb n_cgg n_cgs n_cgd n_vth
print p_id p_gm p_gds p_gmb p_cgg p_cgs p_cgd p_vth
.endc
.end
