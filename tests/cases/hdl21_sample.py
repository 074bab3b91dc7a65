import sys

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import primitives


@h.module
class wurx_leaf:
    VDD, VSS = h.Ports(2)
    A = h.Input()
    Y = h.Output()
    P1 = primitives.PMOS_1p8V_LOW(sky130.Sky130MosParams(w=2, l=6))(d=Y, g=A, s=VDD, b=VDD)
    N1 = primitives.NMOS_1p8V_LOW(sky130.Sky130MosParams(w=0.84, l=0.5, nf=2))(d=Y, g=A, s=VSS, b=VSS)
    R1 = primitives.PM_PREC_0p35(sky130.Sky130PrecResParams(l=25.5))(p=A, n=Y, b=VSS)
    C1 = primitives.MIM_M3(sky130.Sky130MimParams(w=30, l=30))(p=A, n=VSS)


@h.module
class wurx_top:
    VDD, VSS = h.Ports(2)
    IN = h.Input()
    OUT = h.Output()
    LEAF = wurx_leaf()(VDD=VDD, VSS=VSS, A=IN, Y=OUT)


print("* written by tests/cases/hdl21_sample.py with hdl21 7.0.0 and sky130-hdl21 7.0.0")
h.netlist(wurx_top, sys.stdout, fmt="spice")
