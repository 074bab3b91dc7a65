tag test: an instance of a subcircuit that is not defined
vsource source 0 1
x1 source 0 nosuchcell
.control
op
echo "settled = 1"
.endc
.end
