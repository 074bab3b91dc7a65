wurx_comparator operating point of the input pair at zero differential input
.param vdd=1.2 vcm=0.3 ibias=25n

VDD vdd 0 {vdd}
IBIAS ibias 0 {ibias}
VCM cm 0 {vcm}
VOFF inp cm -20m
VINN inn cm 0
XDUT vdd 0 inp inn ibias out wurx_comparator
CLOAD out 0 1p

.control
* settled low with INP 20 mV below INN, where the A side sinks the hysteresis current
op
let hysteresis_na = 1e9*abs(@m.xdut.xhouta.msky130_fd_pr__nfet_01v8_lvt[id])
print hysteresis_na

* pair at zero differential input
alter VOFF = 0
op
let pair_id_na = 1e9*abs(@m.xdut.xinp1.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_gm_us = 1e6*@m.xdut.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_gm_id = pair_gm_us/pair_id_na*1000
let tail_mv = 1000*(v(vdd) - v(xdut.tail))
let pair_vsd_mv = 1000*(v(xdut.tail) - v(xdut.a))
print pair_id_na pair_gm_us pair_gm_id tail_mv pair_vsd_mv
.endc
.end
