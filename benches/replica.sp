* replica: loop gain of the replica servo, opened at the follower sink line
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/blocks.sp

xsup vdd 0 supply
xref vcm iref vdd 0 references
xbias iref vbn itrim vdd 0 ibias
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi=1 code={code_hi}
vprobe x vf 0 ac 1
iinj 0 x 0 ac 0

* the networks' ends at vcm, so every element follower loads the line as in the channel
xcore vcm vcm vcm itrim sel_hi sel_lo code0 code1 code2 code3 code4 boost vf x rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alter vprobe acmag=1
alter iinj acmag=0
ac dec 20 1 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata replica_1.dat vx ix
alter vprobe acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let vx = v(x)
let ix = i(vprobe)
wrdata replica_2.dat vx ix
quit
.endc
.end
