* TWO-SECOND RECORD
* hi range for the first second, then the controller changes to lo as the lamp rises tenfold
xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector
vmeas vcm det 0
vchop chop 0 pulse(-1 1 20m 1m 1m 99m 200m)
bdet det in i = v(chop) * (2.5p + 22.5p * min(max((time - 1) / 1m, 0), 1))

xlogic clk rst_n range trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 col_sel 0
+ logic hi=1 after=0 change=1 burst=17m code_hi={code_hi} code_lo={code_lo} stop=9.5m release=0.3m
xctl clk rst_n range trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4
+ sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 chanctl
nchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 aegchan
ccol col 0 2p

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(col) i(vmeas) v(sel_hi) v(sel_lo) v(boost)
tran 20u 2 0 500u
let col = v(col)
let idet = i(vmeas)
let sel_hi = v(sel_hi)
let sel_lo = v(sel_lo)
let boost = v(boost)
wrdata model_record.dat col idet sel_hi sel_lo boost
echo model_record
let time_points = length(time)
print time_points
quit
.endc
