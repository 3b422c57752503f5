.include "$ROOT/benches/model_channels.sp"

.control
pre_osdi $OSDI
set num_threads=1
ac lin 1 100 100
let zt_hi = abs(v(col_h))
let zt_lo = abs(v(col_l))
echo model_compare
print zt_hi zt_lo
quit
.endc
