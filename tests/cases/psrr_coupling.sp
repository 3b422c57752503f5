psrr control block on an ideal transimpedance stage with 1 pF from the supply to its input
.option num_threads=1
.param hi=1

* SUPPLY WITH RIPPLE
vsup rail 0 dc 1.8
vripple vdd rail dc 0 ac 1

* STAGE
* 10 GOhm in hi and 1 GOhm in lo, so a swapped or stale run reads ten times off in one range
idet 0 in dc 0 ac 0
ccouple in vdd 1p
eamp col 0 0 in 1e6
rf in col {hi*10g+(1-hi)*1g}
cf in col 20f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* HI RANGE
alter vripple acmag=1
alter idet acmag=0
ac dec 20 1 10k
let supply = v(col)
set supply_plot = $curplot
alter vripple acmag=0
alter idet acmag=1
ac dec 20 1 10k
let zt = v(col)
let supply = {$supply_plot}.supply
wrdata psrr_hi.dat zt supply

* LO RANGE
alterparam hi=0
reset
alter vripple acmag=1
alter idet acmag=0
ac dec 20 1 10k
let supply = v(col)
set supply_plot = $curplot
alter vripple acmag=0
alter idet acmag=1
ac dec 20 1 10k
let zt = v(col)
let supply = {$supply_plot}.supply
wrdata psrr_lo.dat zt supply
.endc
.end
