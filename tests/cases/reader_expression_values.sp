* element values given as expressions and parameter names
.subckt wurx_values P N
C1 P N 'CAPACITOR_1'
C0 P N {CAPACITOR_0}
r1 P N {RZ*2}
I1 P N IBIAS
I2 P N dc {ib*2}
V1 P N DC 'vref'
.ends wurx_values
