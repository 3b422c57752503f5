* model: transimpedance against frequency at 27 C and against temperature at 100 Hz, typical codes
.param vdd=1.8
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/model_tt.sp
.include benches/model_channels.sp

.control
pre_osdi build/model/aegpyrochannel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 20 1 100k
let zt_hi = v(col_h)
let zt_lo = v(col_l)
wrdata build/datasheet/model_sweep/model_zt.dat zt_hi zt_lo
destroy all
foreach celsius 0 10 20 27 30 40 50 60 70
  option temp=$celsius
  ac lin 1 100 100
  let zt_hi = abs(v(col_h))
  let zt_lo = abs(v(col_l))
  echo model_celsius $celsius
  print zt_hi zt_lo
  destroy all
end
quit
.endc
.end
