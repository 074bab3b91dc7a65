tag test: a deck that finishes without printing the wanted figure
vsource source 0 1
r1 source out 1k
r2 out 0 1k
.control
op
echo "settled = 1"
.endc
.end
