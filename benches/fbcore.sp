* fbcore: hi network transimpedance at 100 Hz on the core alone, typical code
.include benches/typical_codes.sp

.param code={code_hi}

vsup vdd 0 {vdd}
vref vcm 0 0.8
biref vdd iref i = 100n*(temper+273.15)/300.15
vin in vcm 0
vout out 0 dc 0.8 ac 1

* STATIC CONTROLS
* hi range, the typical code, no boost; each level through 1 kOhm
vsh ash 0 {vdd}
rsh ash sel_hi 1k
vsl asl 0 0
rsl asl sel_lo 1k
v0 a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
r0 a0 code0 1k
v1 a1 0 {vdd*(floor(code/2)-2*floor(code/4))}
r1 a1 code1 1k
v2 a2 0 {vdd*(floor(code/4)-2*floor(code/8))}
r2 a2 code2 1k
v3 a3 0 {vdd*(floor(code/8)-2*floor(code/16))}
r3 a3 code3 1k
v4 a4 0 {vdd*(floor(code/16)-2*floor(code/32))}
r4 a4 code4 1k
vb ab 0 0
rb ab boost 1k

* CORE
* vf and vfs joined, as one level up
xcore in out vcm iref sel_hi sel_lo code0 code1 code2 code3 code4 boost vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells

.control
ac lin 1 100 100
let zt_hi_ratio = 1 / abs(i(vin)) / 1e10
print zt_hi_ratio
.endc
.end
