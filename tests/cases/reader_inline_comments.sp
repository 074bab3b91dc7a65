* end-of-line comments after a semicolon and after a dollar sign
.subckt wurx_inline P N
R1 P N 1k m=1;m=4
R2 P N 2k m=2 $ two in parallel
R3 P N 3k $m=3
R4 P N 4k
+ m=1 ; m=5
.ends wurx_inline
