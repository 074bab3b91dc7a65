* wurx_comparator: hand-written schematic

.subckt wurx_comparator VDD VSS INP INN IBIAS OUT

* bias diode, 4 units, fed by the reference through IBIAS
XBIAS1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* tail, 16 units
XTAIL1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL3 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL4 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL6 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL7 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL8 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL9 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL10 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL11 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL12 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL13 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL14 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL15 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL16 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* input pair, 4 fingers each, and the array dummies
XINN1 A INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINN2 A INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINN3 A INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINN4 A INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINP1 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINP2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINP3 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XINP4 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XPDUM1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XPDUM2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XPDUM3 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XPDUM4 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=6

* mirror load, 8 fingers each
XLOADA1 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA2 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA3 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA4 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA5 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA6 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA7 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADA8 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX1 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX2 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX3 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX4 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX5 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX6 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX7 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XLOADX8 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XNDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XNDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5

* second stage, one load finger against one bias unit
XGAIN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=12.5
XSRC Y IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* hysteresis current, one sixth of a unit, sunk from the side that holds the present state
XHSRC HB IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XHDIO1 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO2 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO3 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO4 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO5 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO6 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHOUT H HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XSWA A Z H VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XSWX X OUT H VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5

* output inverters
XINV1P Z Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2
XINV1N Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XINV2P OUT Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2
XINV2N OUT Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5

.ends wurx_comparator
