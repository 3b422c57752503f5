* overload: hi range railed by a strong lamp, then changed to lo through the controller
.include benches/fixture.sp
.include benches/typical_codes.sp
.include benches/logic.sp
.include benches/blocks.sp
.include ip/chanctl.sp
.include ip/aegpyrochannel.sp

.param shunt=10g signal=100p

* the lamp is on from 20 ms, so the hi chain saturates for 100 ms before lo is chosen
xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector shunt={shunt}
idet vcm in pwl(0 0 20m 0 21m {signal})
xlogic clk rst_n range trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 col_sel 0
+ logic hi=1 after=0 change=120m burst=17m code_hi={code_hi} code_lo={code_lo}
xchan in vcm iref col col_sel range trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4
+ trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 clk rst_n vdd 0 aegpyrochannel
ccol col 0 2p

* OPERATING POINT
* The controller's outputs are all low at the operating point, so no range is selected and
* the loop is open. IN and OUT are held at VCM for the operating point only, which then
* converges without ngspice's transient fallback; chanctl's reset closes the loop from t = 0.
.ic v(in)={vcm} v(xchan.xchan.out)={vcm}

* FINAL VALUE
xheldl coll held hi=0 code={code_lo} shunt={shunt} signal={signal}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(col) v(in) v(coll)
tran 20u 145m 0 500u
let final_coll = v(coll)[length(v(coll))-1]
let col = v(col)
wrdata overload.dat col
echo "t_to_lo = 0.12" > overload.txt
setplot new
let point = 0
setscale point
let col_final = tran1.final_coll
wrdata overload_final.dat col_final
quit
.endc
.end
