ramp and sine written with wrdata for the measurement tests
vramp ramp 0 pwl(0 0 1n 1.2 1.6n 1.2)
rload ramp 0 1k
vsine sine 0 sin(0.6 0.5 1G)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1.6n 0 50p
wrdata ramp.txt v(ramp) v(sine) i(vramp)
.endc
.end
