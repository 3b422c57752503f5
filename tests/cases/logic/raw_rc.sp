Binary raw layout of a transient with two vectors
.option num_threads=1

vin in 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n

.control
set filetype=binary
tran 0.1u 30u
write rc.raw v(in) v(out)
quit
.endc
.end
