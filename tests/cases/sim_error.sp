* unknown subcircuit
vin in 0 1
r1 in out 1k
x1 out 0 no_such_cell
.control
op
print v(out)
quit
.endc
.end
