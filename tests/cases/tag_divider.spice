* tag test: a divider of two equal resistors
.subckt tag_divider top middle
r1 top middle 1k
r2 middle 0 1k
.ends
