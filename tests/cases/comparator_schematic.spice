* wurx_comparator: the hand-written schematic that signed off before the generators, kept as a reader case

.subckt wurx_comparator VDD VSS INP INN IBIAS OUT

* bias diode, 8 units, fed by the reference through IBIAS
XBIAS1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS5 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS6 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS7 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XBIAS8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* tail, 32 units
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
XTAIL17 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL18 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL19 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL20 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL21 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL22 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL23 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL24 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL25 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL26 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL27 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL28 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL29 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL30 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL31 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XTAIL32 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* input pair, 4 fingers each, and the array dummies
* the body is on VDD, whose body effect raises vsg most at the fast corners and keeps the pair
* out of triode at the bottom of the input range
XINN1 A INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINN2 A INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINN3 A INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINN4 A INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINP1 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINP2 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINP3 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XINP4 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XPDUM1 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XPDUM2 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XPDUM3 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XPDUM4 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5

* mirror load, 16 fingers each, in four rows with a dummy at each end
XLOADA1 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA2 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA3 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA4 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA5 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA6 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA7 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA8 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA9 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA10 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA11 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA12 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA13 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA14 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA15 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADA16 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX1 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX2 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX3 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX4 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX5 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX6 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX7 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX8 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX9 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX10 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX11 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX12 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX13 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX14 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX15 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XLOADX16 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5
XNDUM8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=3.5

* second stage, two bias units into a short nfet whose gate adds little to X
* w=4.8 puts its balance close to the load's diode voltage, for nearly no systematic offset
XGAIN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.2
XSRC1 Y IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XSRC2 Y IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6

* hysteresis current, one third of a unit, sunk from the side that holds the present state
* each side has its own sink, so the switches never join A to X while OUT is in transition
XHSRC HB IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XHDIO1 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO2 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHDIO3 HB HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHOUTA HA HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XHOUTX HX HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5
XSWA A Z HA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XSWX X OUT HX VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5

* output inverters
XINV1P Z Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2
XINV1N Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
XINV2P OUT Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2
XINV2N OUT Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5

.ends wurx_comparator
