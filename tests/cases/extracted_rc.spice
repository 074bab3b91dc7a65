* wurx_example, extracted by Magic
.subckt wurx_example VDD VSS IN OUT
X0 OUT__1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1.2
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
R0 OUT OUT__1 12.4
C0 IN OUT 0.21f
C1 OUT VSS 0.63f
.ends
