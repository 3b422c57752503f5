* psrr: supply ripple referred to the input through the channel's own transimpedance
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/blocks.sp

.param hi=1 code={hi*code_hi+(1-hi)*code_lo}

* SUPPLY WITH RIPPLE
* The ripple source sits between the fixture's supply and every block, so the controls' and the
* column select's logic high carry it as they would from logic on the same supply.
xsup rail 0 supply
vripple vdd rail dc 0 ac 1
xref vcm iref vdd 0 references
xdet in vcm detector
idet vcm in dc 0 ac 0
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi={hi} code={code}
vsel col_sel vdd 0
xchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 channel
ccol col 0 2p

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
quit
.endc
.end
