.control
set num_threads=1
set numdgt=12
ac lin 1 100 100
let zt_hi = abs(v(col_th))
let zt_lo = abs(v(col_tl))
echo model_reference
print zt_hi zt_lo
quit
.endc
