* behavioural stand-in for wurx_comparator with set trip points and delays, for testing the bench
.param standin_up=1.23m standin_down=-0.61m standin_rise=3u standin_fall=7u

.subckt wurx_comparator VDD VSS INP INN IBIAS OUT
RBIAS IBIAS VDD 1meg
BTARGET target 0 v = v(INP,INN) > {standin_up} ? 1 : (v(INP,INN) < {standin_down} ? 0 : (v(state) > 0.5 ? 1 : 0))
BSTATE 0 state i = 1p*(v(target) - v(state))/(v(target) > v(state) ? {standin_rise/ln(2)} : {standin_fall/ln(2)})
CSTATE state 0 1p
BOUT OUT VSS v = v(VDD,VSS)*(0.5 + 0.5*tanh(40*(v(state) - 0.5)))
.ends wurx_comparator
