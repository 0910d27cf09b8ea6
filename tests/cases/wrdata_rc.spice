RC step for the wrdata reader test
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4n 0 0.5n
let iv = i(v1)
wrdata wrdata_rc.txt v(in) v(out) iv
.endc
.end
