* noise: input-referred current noise of both ranges, detector shunt included
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/blocks.sp

.param hi=1 code={hi*code_hi+(1-hi)*code_lo}

xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector
idet vcm in dc 0 ac 1
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi={hi} code={code}
vsel col_sel 0 {vdd}
xchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 channel
ccol col 0 2p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(col) idet dec 20 1 1k
setplot noise1
let inoise = inoise_spectrum
wrdata noise_hi.dat inoise

* LO RANGE
* no row reads it; the specification's noise rows are for the hi range
alterparam hi=0
reset
noise v(col) idet dec 20 1 1k
setplot noise3
let inoise = inoise_spectrum
wrdata noise_lo.dat inoise
quit
.endc
.end
