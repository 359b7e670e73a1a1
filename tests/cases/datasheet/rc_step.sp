* RC step for the raw file reader
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 5p 6n
write rc_step.raw v(in) v(out)
.endc
.end
