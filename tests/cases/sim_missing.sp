* prints one of the two expected values
vin in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let half = v(out)
print half
quit
.endc
.end
