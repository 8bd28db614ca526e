* soa_small: four terminal drives for the raw-file reader case
vd d 0 pwl(0 0.2 1n 1.0 2n 0.4)
vg g 0 pwl(0 1.0 1n 1.9 2n 1.2)
vs s 0 pwl(0 0.1 2n 0.1)
vx x 0 pwl(0 0 2n -0.5)
.control
set num_threads=1
set filetype=binary
tran 0.5n 2n 0 0.5n
write soa_small.raw v(d) v(g) v(s) v(x)
.endc
.end
