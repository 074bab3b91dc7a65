tag test: a figure printed as no number
vsource source 0 1
r1 source 0 1k
.control
op
echo "gain = 1.2.3"
.endc
.end
