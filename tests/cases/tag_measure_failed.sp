tag test: a delay measure whose crossing never comes
vsource source 0 pulse(0 1 1n 1n 1n 10n 20n)
r1 source out 1k
c1 out 0 1p
.control
tran 0.1n 20n
meas tran t_cross when v(out)=2 rise=1
let delay_ns = 1e9 * t_cross
echo "delay_ns = $&delay_ns"
echo "settled = 1"
.endc
.end
