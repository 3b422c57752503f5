* fbnet: effective feedback capacitance and resistance, out driven and in held at vcm
.include ip/prcell.sp
.include ip/fbnet.sp
.include ip/trimdac.sp
.include ip/replica.sp
.include ip/fbcore.sp

.param hi=1
vsup vdd 0 {vdd}
vref vcm 0 0.8
biref vdd iref i = 100n*(temper+273.15)/300.15
vin in 0 0.8
vout out 0 dc 0.8 ac 1
vsh sh 0 {vdd*hi}
vsl sl 0 {vdd*(1-hi)}
vc4 c4 0 {vdd}
vb b 0 0
xcore in out vcm iref sh sl 0 0 0 0 c4 b vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells

.control
foreach range 1 0
  alterparam hi = $range
  reset
  echo "step hi=$range"
  ac lin 1 1 1
  let resistance_gohm = 1 / real(i(vin)) / 1e9
  print resistance_gohm
  ac lin 1 100k 100k
  let cf_ff = imag(i(vin)) / (2 * pi * 100e3) * 1e15
  print cf_ff
end
quit
.endc
.end
