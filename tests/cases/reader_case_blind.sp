* a cell named in lower case and instantiated in upper and mixed case
.subckt nmoscs D G S
XM1 D G S S sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 NF=2
.ends nmoscs
.SUBCKT wurx_pair OUTP OUTN INP INN TAIL
x1 OUTP INP TAIL NMOSCS
x2 OUTN INN tail NmosCs
.ENDS wurx_pair
