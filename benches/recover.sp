* recover: output error 20 ms after a lamp of ten times full scale, no range change, hi and lo
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/logic.sp
.include benches/blocks.sp
.include ip/chanctl.sp
.include ip/aegpyrochannel.sp

.param shunt=10g sign=1 after=0 pulse=100p
.param start=12m width=100m edge=10u

* The lamp rises in the first millisecond to the level it returns to after the pulse, so the
* output just before the pulse is a final value from the same die, which a mismatch run needs
* (the held copies draw their own mismatch). The pulse lasts exactly width between the half
* points of its edges. chanctl applies the hi range at the end of its settle state, near 8.2 ms,
* and the clock stops about ten periods later.
.csparam t_start={start-edge/2}
.csparam t_end={start+width+edge/2}

* HI RANGE
xrefh vcmh irefh vdd 0 references
xdeth inh vcmh detector shunt={shunt}
idet_h vcmh inh pwl(0 0 1m {sign*after*5p} {start-edge/2} {sign*after*5p} {start+edge/2} {sign*pulse}
+ {start+width-edge/2} {sign*pulse} {start+width+edge/2} {sign*after*5p})
xlogich clkh rsth rangeh th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 selh 0
+ logic hi=1 after=1 stop=8.6m code_hi={code_hi} code_lo={code_lo}
xchanh inh vcmh irefh colh selh rangeh th0 th1 th2 th3 th4
+ tl0 tl1 tl2 tl3 tl4 clkh rsth vdd 0 aegpyrochannel
ccolh colh 0 2p

* chanctl's outputs are all low at the operating point, so the hi channel starts with its loop
* open. IN and OUT are held at VCM for the operating point only, to avoid ngspice's transient
* fallback; the reset closes the loop from t = 0.
.ic v(inh)={vcm} v(xchanh.xchan.out)={vcm}

* LO RANGE
* A second chanctl cannot be co-simulated in the same run, so the lo channel is held in its
* range by static controls through the same kit buffers, the levels chanctl holds in its lo state.
xrefl vcml irefl vdd 0 references
xdetl inl vcml detector shunt={shunt}
idet_l vcml inl pwl(0 0 1m {sign*after*100p} {start-edge/2} {sign*after*100p} {start+edge/2} {10*sign*pulse}
+ {start+width-edge/2} {10*sign*pulse} {start+width+edge/2} {sign*after*100p})
xctll sel_hil sel_lol cl0 cl1 cl2 cl3 cl4 boostl vdd 0 controls hi=0 code={code_lo}
vsell sell 0 {vdd}
xchanl inl vcml irefl coll sell sel_hil sel_lol cl0 cl1 cl2 cl3 cl4 boostl vdd 0 channel
ccoll coll 0 2p

xsup vdd 0 supply

* FINAL VALUES
xheldh finh held hi=1 code={code_hi} shunt={shunt} signal={sign*after*5p}
xheldl finl held hi=0 code={code_lo} shunt={shunt} signal={sign*after*100p}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(colh) v(coll) v(finh) v(finl)
tran 20u 133m 0 200u
let final_colh = v(finh)[length(v(finh))-1]
let final_coll = v(finl)[length(v(finl))-1]
let col = v(colh)
wrdata recover_hi.dat col
let col = v(coll)
wrdata recover_lo.dat col
echo "t_start_hi = $&t_start" > recover.txt
echo "t_start_lo = $&t_start" >> recover.txt
echo "t_end_hi = $&t_end" >> recover.txt
echo "t_end_lo = $&t_end" >> recover.txt
setplot new
let point = 0
setscale point
let col_final = tran1.final_colh
wrdata recover_hi_final.dat col_final
let col_final = tran1.final_coll
wrdata recover_lo_final.dat col_final
quit
.endc
.end
