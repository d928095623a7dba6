* measure that never triggers
vin in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
meas tran vmax max v(out)
meas tran tcross when v(out)=2
quit
.endc
.end
