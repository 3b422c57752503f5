* replica: operating point of the servo, with the replica sink skewed against the element sinks
.include ip/prcell.sp
.include ip/fbnet.sp
.include ip/trimdac.sp
.include ip/replica.sp
.include ip/fbcore.sp

vsup vdd 0 {vdd}
vref vcm 0 0.8
biref vdd iref i = 100n*(temper+273.15)/300.15
vin in 0 0.8
vout out 0 0.8
vsh sh 0 {vdd}
vsl sl 0 0
vc4 c4 0 {vdd}
vb b 0 0
xcore in out vcm iref sh sl 0 0 0 0 c4 b vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells

.control
* a threshold step of n UT ln(1.02) moves the sink current by 2 %
let base = @m.xcore.xrep.xs.msky130_fd_pr__nfet_01v8[delvto]
foreach step -0.67m 0 0.67m
  let shifted = base + $step
  alter @m.xcore.xrep.xs.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
  op
  let idac = @m.xcore.xdac.xbase.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xdac.xl4.msky130_fd_pr__nfet_01v8[id]
  let replica_ratio = @m.xcore.xrep.xr.msky130_fd_pr__pfet_01v8[id] / idac
  let follower_ratio = @m.xcore.xrep.xs.msky130_fd_pr__nfet_01v8[id] / idac
  let element_ratio = @m.xcore.xhi.x1.xs.msky130_fd_pr__nfet_01v8[id] / idac
  let gate_headroom_v = v(gh1)
  echo "step $step"
  print replica_ratio follower_ratio element_ratio gate_headroom_v
end
quit
.endc
.end
