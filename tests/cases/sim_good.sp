* rc step, 1 kohm and 1 pF
vin in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 20n
meas tran rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
meas tran vfinal find v(out) at=19n
let tau = 1k * 1p
print tau
echo corner = 27
quit
.endc
.end
