* resistor divider swept in one deck
vin in 0 0
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach load 3k 1k
alter r2 = $load
dc vin 0 1 0.25
wrdata divider.txt v(out) i(vin)
end
quit
.endc
.end
