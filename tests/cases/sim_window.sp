* measure window past the end of the transient
vin in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
meas tran vlate avg v(out) from=30n to=40n
quit
.endc
.end
