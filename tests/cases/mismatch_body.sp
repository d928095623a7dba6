vdd vdd 0 {vdd}
vg g 0 pulse(0.4 0.7 2n 1n 1n 5n 20n)
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.5u
r1 vdd d 10k
xc1 d 0 cap_cmim w=4u l=4u
xc2 g 0 cap_cmim w=4u l=4u
.control
set num_threads=1
op
let c1_op = @c.xc1.c1[capacitance]
let c2_op = @c.xc2.c1[capacitance]
let dvt_op = @n.xm1.nsg13_lv_nmos[delvto]
print c1_op c2_op dvt_op
tran 50p 20n
meas tran dmin min v(d)
meas tran dmax max v(d)
let c1_tran = @c.xc1.c1[capacitance]
let c2_tran = @c.xc2.c1[capacitance]
let dvt_tran = @n.xm1.nsg13_lv_nmos[delvto]
print c1_tran c2_tran dvt_tran
reset
op
let c1_reset = @c.xc1.c1[capacitance]
let c2_reset = @c.xc2.c1[capacitance]
let dvt_reset = @n.xm1.nsg13_lv_nmos[delvto]
print c1_reset c2_reset dvt_reset
quit
.endc
.end
