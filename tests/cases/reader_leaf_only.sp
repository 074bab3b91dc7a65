* the leaf of reader_case_blind.sp without the pair that uses it
.subckt nmoscs D G S
XM1 D G S S sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 NF=2
.ends nmoscs
