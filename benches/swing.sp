* swing: dc transfer of the held channel, swept outward from zero detector current, hi then lo
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/blocks.sp

.param shunt=1g hi=1 code={hi*code_hi+(1-hi)*code_lo}
.param unit={hi*2p+(1-hi)*20p}

* DETECTOR CURRENT
* Each sweep starts at zero, so every point continues from the linear operating point. The
* current is unit*sinh(x), in steps of 5 % of unit near zero and 5 % of the current beyond,
* out to 400 pA (hi) and 4 nA (lo). Every point costs a gmin stepping in the sign-off's
* compatibility mode, about 0.35 s, so the sweep is no finer.
xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector shunt={shunt}
vmeas vcm det 0
vup xup 0 0
vdown xdown 0 0
bdet det in i={unit}*(sinh(v(xdown))-sinh(v(xup)))
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi={hi} code={code}
vsel col_sel 0 {vdd}
xchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 channel
ccol col 0 2p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(col) v(xchan.out) v(in) v(vcm) i(vmeas)
dc vdown 0 6 0.05
let idet = i(vmeas)
let col = v(col)
let out = v(xchan.out)
let vin = v(in)
let vref = v(vcm)
wrdata swing_hi_down.dat idet col out vin vref
dc vup 0 6 0.05
let idet = i(vmeas)
let col = v(col)
let out = v(xchan.out)
let vin = v(in)
let vref = v(vcm)
wrdata swing_hi_up.dat idet col out vin vref
alterparam hi=0
reset
dc vdown 0 6 0.05
let idet = i(vmeas)
let col = v(col)
let out = v(xchan.out)
let vin = v(in)
let vref = v(vcm)
wrdata swing_lo_down.dat idet col out vin vref
dc vup 0 6 0.05
let idet = i(vmeas)
let col = v(col)
let out = v(xchan.out)
let vin = v(in)
let vref = v(vcm)
wrdata swing_lo_up.dat idet col out vin vref
quit
.endc
.end
