* a width written in metres
.subckt wurx_metres D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=10.5e-7 L=0.5
.ends wurx_metres
