* loop: loop gain of the amplifier, Tian's double injection at the OTA output
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/blocks.sp

.param hi=1 code={hi*code_hi+(1-hi)*code_lo}

xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi={hi} code={code}
vsel col_sel 0 {vdd}
ccol col 0 2p

* channel, opened between the OTA and its load
xbias iref vbn itrim vdd 0 ibias
xota vcm in x vbn vdd 0 ota
vprobe x out 0 ac 1
iinj 0 x 0 ac 0
xcore in out vcm itrim sel_hi sel_lo code0 code1 code2 code3 code4 boost vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells
xclamp in out vcm 0 clamp
xbuf out col col_sel vbn vdd 0 bufcol
cwin in 0 20f
cwout out 0 30f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alter vprobe acmag=1
alter iinj acmag=0
ac dec 20 10 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata loop_hi_1.dat vx ix
alter vprobe acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata loop_hi_2.dat vx ix

alterparam hi=0
reset
alter vprobe acmag=1
alter iinj acmag=0
ac dec 20 10 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata loop_lo_1.dat vx ix
alter vprobe acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata loop_lo_2.dat vx ix
quit
.endc
.end
