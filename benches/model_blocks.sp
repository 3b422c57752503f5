* model: block simulations for the channel model's parameters, and the channel itself

.param fit_hi={code_hi} fit_lo={code_lo}

* FEEDBACK CORE, ONE COPY A RANGE
* out driven, in held at vcm by a zero source that reads the network's current; another
* reads the current into the bias block's iref pin
xsup_h vdd_h 0 supply
xref_h vcm_h iref_h vdd_h 0 references
viref_h iref_h pin_h 0
xbias_h pin_h vbn_h itrim_h vdd_h 0 ibias
vin_h in_h vcm_h 0
vout_h out_h vcm_h dc 0 ac 1
xctl_h sel_hi_h sel_lo_h c0_h c1_h c2_h c3_h c4_h b_h vdd_h 0 controls hi=1 code={fit_hi}
xcore_h in_h out_h vcm_h itrim_h sel_hi_h sel_lo_h c0_h c1_h c2_h c3_h c4_h b_h vf_h vf_h rg_h
+ mh1_h mh2_h mh3_h mh4_h mh5_h mh6_h gh1_h gh2_h gh3_h gh4_h gh5_h gh6_h
+ ml1_h ml2_h ml3_h ml4_h ml5_h ml6_h gl1_h gl2_h gl3_h gl4_h gl5_h gl6_h vdd_h 0 fbcore
xwells_h rg_h mh1_h mh2_h mh3_h mh4_h mh5_h mh6_h gh1_h gh2_h gh3_h gh4_h gh5_h gh6_h
+ ml1_h ml2_h ml3_h ml4_h ml5_h ml6_h gl1_h gl2_h gl3_h gl4_h gl5_h gl6_h vdd_h 0 fbcore_wells

xsup_l vdd_l 0 supply
xref_l vcm_l iref_l vdd_l 0 references
viref_l iref_l pin_l 0
xbias_l pin_l vbn_l itrim_l vdd_l 0 ibias
vin_l in_l vcm_l 0
vout_l out_l vcm_l dc 0 ac 1
xctl_l sel_hi_l sel_lo_l c0_l c1_l c2_l c3_l c4_l b_l vdd_l 0 controls hi=0 code={fit_lo}
xcore_l in_l out_l vcm_l itrim_l sel_hi_l sel_lo_l c0_l c1_l c2_l c3_l c4_l b_l vf_l vf_l rg_l
+ mh1_l mh2_l mh3_l mh4_l mh5_l mh6_l gh1_l gh2_l gh3_l gh4_l gh5_l gh6_l
+ ml1_l ml2_l ml3_l ml4_l ml5_l ml6_l gl1_l gl2_l gl3_l gl4_l gl5_l gl6_l vdd_l 0 fbcore
xwells_l rg_l mh1_l mh2_l mh3_l mh4_l mh5_l mh6_l gh1_l gh2_l gh3_l gh4_l gh5_l gh6_l
+ ml1_l ml2_l ml3_l ml4_l ml5_l ml6_l gl1_l gl2_l gl3_l gl4_l gl5_l gl6_l vdd_l 0 fbcore_wells

* AMPLIFIER, OPEN LOOP
* 1 GH and 1 F close the loop at dc only, so out settles near vcm and vac alone drives inn
xsup_o vdd_o 0 supply
xref_o vcm_o iref_o vdd_o 0 references
xbias_o iref_o vbn_o itrim_o vdd_o 0 ibias
xota_o vcm_o inn_o out_o vbn_o vdd_o 0 ota
lservo_o out_o inn_o 1g
cservo_o inn_o vac_o 1
vac_o vac_o 0 0 ac 1
xbuf_o out_o col_o vdd_o vbn_o vdd_o 0 bufcol
ccol_o col_o 0 2p
cwout_o out_o 0 30f

* QUIET REFERENCE
* the held blocks below return their currents into this source, not into the bench's vcm
vquiet quiet 0 {vcm}

* AMPLIFIER INPUT
* output held at vcm, so the input's own capacitance is read alone
xota_c quiet inn_c out_c vbn_o vdd_o 0 ota
vout_c out_c quiet 0
vinn_c inn_c quiet 0 ac 1

* COLUMN BUFFER
* its input driven from vcm, loaded by the 2 pF column
vbin_b out_b quiet dc 0 ac 1
xbuf_b out_b col_b vdd_o vbn_o vdd_o 0 bufcol
ccol_b col_b 0 2p

* CLAMP
* in held at vcm, out driven
vin_k in_k quiet 0
vout_k out_k quiet dc 0 ac 1
xclamp_k in_k out_k quiet 0 clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT
op
echo model_op
print v(vcm_o) v(inn_o) v(out_b) v(col_b) v(iref_h) i(viref_h) i(viref_l)

* HELD AT THE CHANNEL'S OWN OFFSET
* The kit's transistors change their capacitance with the sign of a drain-source voltage near
* zero, so each network and the clamp are held where the channel's in and out sit, the clamp
* at the hi range's. The second code and every temperature below set them again.
let in_hi = v(in_th) - v(vcm_th)
let out_hi = v(xchan_th.out) - v(vcm_th)
let in_lo = v(in_tl) - v(vcm_tl)
let out_lo = v(xchan_tl.out) - v(vcm_tl)
print in_hi out_hi in_lo out_lo
set in_hi = $&in_hi
set out_hi = $&out_hi
set in_lo = $&in_lo
set out_lo = $&out_lo
alter vin_h dc = $in_hi
alter vout_h dc = $out_hi
alter vin_l dc = $in_lo
alter vout_l dc = $out_lo
alter vin_k dc = $in_hi
alter vout_k dc = $out_hi
destroy all

* FREQUENCY RESPONSE
ac dec 10 0.1 100meg
let y_hi = i(vin_h)
let y_lo = i(vin_l)
let a_ota = -v(out_o) / v(inn_o)
let y_in = i(vinn_c)
let g_buf = v(col_b)
let y_clamp = i(vin_k)
let zt_hi = v(col_th)
let zt_lo = v(col_tl)
wrdata model_ac.dat y_hi y_lo a_ota y_in g_buf y_clamp zt_hi zt_lo
destroy all

* CLAMP CONDUCTION
* the junction leakage at in is read with out at vcm and taken off by the fit
alter vin_k dc = 0
foreach shift 0 -0.45 -0.55 0.55 0.65
  alter vout_k dc = $shift
  op
  echo model_clamp $shift
  print i(vin_k)
  destroy all
end
alter vout_k dc = 0

* NETWORKS AT A SECOND CODE
alterparam fit_hi = ALT_HI
alterparam fit_lo = ALT_LO
reset
alter vin_h dc = $in_hi
alter vout_h dc = $out_hi
alter vin_l dc = $in_lo
alter vout_l dc = $out_lo
ac lin 1 0.1 0.1
let g_hi = real(i(vin_h))
let g_lo = real(i(vin_l))
echo model_alt_code
print g_hi g_lo
destroy all

* NETWORKS AT THE ENDS OF THE TEMPERATURE RANGE
alterparam fit_hi = FIT_HI
alterparam fit_lo = FIT_LO
reset
foreach celsius 0 70
  option temp=$celsius
  op
  echo model_temp $celsius
  print i(viref_h) i(viref_l)
  let in_hi = v(in_th) - v(vcm_th)
  let out_hi = v(xchan_th.out) - v(vcm_th)
  let in_lo = v(in_tl) - v(vcm_tl)
  let out_lo = v(xchan_tl.out) - v(vcm_tl)
  print in_hi out_hi in_lo out_lo
  alter vin_h dc = $&in_hi
  alter vout_h dc = $&out_hi
  alter vin_l dc = $&in_lo
  alter vout_l dc = $&out_lo
  alter vin_k dc = $&in_hi
  alter vout_k dc = $&out_hi
  destroy all
  ac dec 10 0.1 10k
  let g_hi = real(i(vin_h)[0])
  let g_lo = real(i(vin_l)[0])
  let iptat = @b.xref_h.bref[i]
  print g_hi g_lo iptat
  let y_hi = i(vin_h)
  let y_lo = i(vin_l)
  let a_ota = -v(out_o) / v(inn_o)
  let y_clamp = i(vin_k)
  wrdata model_ac_{$celsius}.dat y_hi y_lo a_ota y_clamp
  destroy all
end

* OFFSET OVER TEMPERATURE
* the networks and the clamp step where the channel's out - in changes sign
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$celsius
  op
  let offset_hi = v(xchan_th.out) - v(in_th)
  let offset_lo = v(xchan_tl.out) - v(in_tl)
  echo model_offset $celsius
  print offset_hi offset_lo
  destroy all
end
quit
.endc
