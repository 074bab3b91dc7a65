// a divider with comments in the form that ngspice also takes
.subckt wurx_divider TOP BOT MID
// upper half
R1 TOP MID 10k
R2 MID BOT 10k // lower half
  // indented
.ends wurx_divider
