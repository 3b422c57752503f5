* model: block simulations for the channel model's parameters

.param fit_hi={code_hi} fit_lo={code_lo} held=HELD

* FEEDBACK CORE, TWO COPIES A RANGE
* The kit's transistors change their capacitance with the sign of a drain-source voltage near
* zero, so one copy holds out above in (p) and the other as far below it (n). in is held
* at vcm by a zero source that reads the network's current, and another reads the current
* into the bias block's iref pin.
xsup_hp vdd_hp 0 supply
xref_hp vcm_hp iref_hp vdd_hp 0 references
viref_hp iref_hp pin_hp 0
xbias_hp pin_hp vbn_hp itrim_hp vdd_hp 0 ibias
vin_hp in_hp vcm_hp 0
vout_hp out_hp vcm_hp dc {held} ac 1
xctl_hp sel_hi_hp sel_lo_hp c0_hp c1_hp c2_hp c3_hp c4_hp b_hp vdd_hp 0 controls hi=1 code={fit_hi}
xcore_hp in_hp out_hp vcm_hp itrim_hp sel_hi_hp sel_lo_hp c0_hp c1_hp c2_hp c3_hp c4_hp b_hp vf_hp vf_hp rg_hp
+ mh1_hp mh2_hp mh3_hp mh4_hp mh5_hp mh6_hp gh1_hp gh2_hp gh3_hp gh4_hp gh5_hp gh6_hp
+ ml1_hp ml2_hp ml3_hp ml4_hp ml5_hp ml6_hp gl1_hp gl2_hp gl3_hp gl4_hp gl5_hp gl6_hp vdd_hp 0 fbcore
xwells_hp rg_hp mh1_hp mh2_hp mh3_hp mh4_hp mh5_hp mh6_hp gh1_hp gh2_hp gh3_hp gh4_hp gh5_hp gh6_hp
+ ml1_hp ml2_hp ml3_hp ml4_hp ml5_hp ml6_hp gl1_hp gl2_hp gl3_hp gl4_hp gl5_hp gl6_hp vdd_hp 0 fbcore_wells

xsup_hn vdd_hn 0 supply
xref_hn vcm_hn iref_hn vdd_hn 0 references
viref_hn iref_hn pin_hn 0
xbias_hn pin_hn vbn_hn itrim_hn vdd_hn 0 ibias
vin_hn in_hn vcm_hn 0
vout_hn out_hn vcm_hn dc {-held} ac 1
xctl_hn sel_hi_hn sel_lo_hn c0_hn c1_hn c2_hn c3_hn c4_hn b_hn vdd_hn 0 controls hi=1 code={fit_hi}
xcore_hn in_hn out_hn vcm_hn itrim_hn sel_hi_hn sel_lo_hn c0_hn c1_hn c2_hn c3_hn c4_hn b_hn vf_hn vf_hn rg_hn
+ mh1_hn mh2_hn mh3_hn mh4_hn mh5_hn mh6_hn gh1_hn gh2_hn gh3_hn gh4_hn gh5_hn gh6_hn
+ ml1_hn ml2_hn ml3_hn ml4_hn ml5_hn ml6_hn gl1_hn gl2_hn gl3_hn gl4_hn gl5_hn gl6_hn vdd_hn 0 fbcore
xwells_hn rg_hn mh1_hn mh2_hn mh3_hn mh4_hn mh5_hn mh6_hn gh1_hn gh2_hn gh3_hn gh4_hn gh5_hn gh6_hn
+ ml1_hn ml2_hn ml3_hn ml4_hn ml5_hn ml6_hn gl1_hn gl2_hn gl3_hn gl4_hn gl5_hn gl6_hn vdd_hn 0 fbcore_wells

xsup_lp vdd_lp 0 supply
xref_lp vcm_lp iref_lp vdd_lp 0 references
viref_lp iref_lp pin_lp 0
xbias_lp pin_lp vbn_lp itrim_lp vdd_lp 0 ibias
vin_lp in_lp vcm_lp 0
vout_lp out_lp vcm_lp dc {held} ac 1
xctl_lp sel_hi_lp sel_lo_lp c0_lp c1_lp c2_lp c3_lp c4_lp b_lp vdd_lp 0 controls hi=0 code={fit_lo}
xcore_lp in_lp out_lp vcm_lp itrim_lp sel_hi_lp sel_lo_lp c0_lp c1_lp c2_lp c3_lp c4_lp b_lp vf_lp vf_lp rg_lp
+ mh1_lp mh2_lp mh3_lp mh4_lp mh5_lp mh6_lp gh1_lp gh2_lp gh3_lp gh4_lp gh5_lp gh6_lp
+ ml1_lp ml2_lp ml3_lp ml4_lp ml5_lp ml6_lp gl1_lp gl2_lp gl3_lp gl4_lp gl5_lp gl6_lp vdd_lp 0 fbcore
xwells_lp rg_lp mh1_lp mh2_lp mh3_lp mh4_lp mh5_lp mh6_lp gh1_lp gh2_lp gh3_lp gh4_lp gh5_lp gh6_lp
+ ml1_lp ml2_lp ml3_lp ml4_lp ml5_lp ml6_lp gl1_lp gl2_lp gl3_lp gl4_lp gl5_lp gl6_lp vdd_lp 0 fbcore_wells

xsup_ln vdd_ln 0 supply
xref_ln vcm_ln iref_ln vdd_ln 0 references
viref_ln iref_ln pin_ln 0
xbias_ln pin_ln vbn_ln itrim_ln vdd_ln 0 ibias
vin_ln in_ln vcm_ln 0
vout_ln out_ln vcm_ln dc {-held} ac 1
xctl_ln sel_hi_ln sel_lo_ln c0_ln c1_ln c2_ln c3_ln c4_ln b_ln vdd_ln 0 controls hi=0 code={fit_lo}
xcore_ln in_ln out_ln vcm_ln itrim_ln sel_hi_ln sel_lo_ln c0_ln c1_ln c2_ln c3_ln c4_ln b_ln vf_ln vf_ln rg_ln
+ mh1_ln mh2_ln mh3_ln mh4_ln mh5_ln mh6_ln gh1_ln gh2_ln gh3_ln gh4_ln gh5_ln gh6_ln
+ ml1_ln ml2_ln ml3_ln ml4_ln ml5_ln ml6_ln gl1_ln gl2_ln gl3_ln gl4_ln gl5_ln gl6_ln vdd_ln 0 fbcore
xwells_ln rg_ln mh1_ln mh2_ln mh3_ln mh4_ln mh5_ln mh6_ln gh1_ln gh2_ln gh3_ln gh4_ln gh5_ln gh6_ln
+ ml1_ln ml2_ln ml3_ln ml4_ln ml5_ln ml6_ln gl1_ln gl2_ln gl3_ln gl4_ln gl5_ln gl6_ln vdd_ln 0 fbcore_wells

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
* in held at vcm, out driven above and below it as the networks' copies
vin_kp in_kp quiet 0
vout_kp out_kp quiet dc {held} ac 1
xclamp_kp in_kp out_kp quiet 0 clamp
vin_kn in_kn quiet 0
vout_kn out_kn quiet dc {-held} ac 1
xclamp_kn in_kn out_kn quiet 0 clamp

* CLAMP CONDUCTION
* one copy a shift of out from vcm; the junction leakage at in is read at no shift
vin_c0 in_c0 quiet 0
vout_c0 out_c0 quiet 0
xclamp_c0 in_c0 out_c0 quiet 0 clamp
vin_c1 in_c1 quiet 0
vout_c1 out_c1 quiet -0.45
xclamp_c1 in_c1 out_c1 quiet 0 clamp
vin_c2 in_c2 quiet 0
vout_c2 out_c2 quiet -0.55
xclamp_c2 in_c2 out_c2 quiet 0 clamp
vin_c3 in_c3 quiet 0
vout_c3 out_c3 quiet 0.55
xclamp_c3 in_c3 out_c3 quiet 0 clamp
vin_c4 in_c4 quiet 0
vout_c4 out_c4 quiet 0.65
xclamp_c4 in_c4 out_c4 quiet 0 clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT
op
echo model_op
print v(vcm_o) v(inn_o) v(out_b) v(col_b) v(iref_hp) i(viref_hp) i(viref_hn) i(viref_lp) i(viref_ln)
echo model_held
print i(vin_hp) i(vin_hn) i(vin_lp) i(vin_ln) i(vin_kp) i(vin_kn) i(vinn_c)
echo model_clamp 0
print i(vin_c0)
echo model_clamp -0.45
print i(vin_c1)
echo model_clamp -0.55
print i(vin_c2)
echo model_clamp 0.55
print i(vin_c3)
echo model_clamp 0.65
print i(vin_c4)

* FREQUENCY RESPONSE
ac dec 10 0.1 100meg
let y_hp = i(vin_hp)
let y_hn = i(vin_hn)
let y_lp = i(vin_lp)
let y_ln = i(vin_ln)
let a_ota = -v(out_o) / v(inn_o)
let y_in = i(vinn_c)
let g_buf = v(col_b)
let y_kp = i(vin_kp)
let y_kn = i(vin_kn)
wrdata model_ac.dat y_hp y_hn y_lp y_ln a_ota y_in g_buf y_kp y_kn
destroy all

* OTHER TEMPERATURES
foreach celsius OTHER_CELSIUS
  option temp=$celsius
  op
  let vos = v(inn_o) - v(vcm_o)
  let iptat = @b.xref_hp.bref[i]
  echo model_temp $celsius
  print i(viref_hp) i(viref_hn) i(viref_lp) i(viref_ln) vos iptat
  print i(vin_hp) i(vin_hn) i(vin_lp) i(vin_ln) i(vin_kp) i(vin_kn) i(vinn_c)
  destroy all
  ac dec 10 0.1 10k
  let y_hp = i(vin_hp)
  let y_hn = i(vin_hn)
  let y_lp = i(vin_lp)
  let y_ln = i(vin_ln)
  let a_ota = -v(out_o) / v(inn_o)
  let y_kp = i(vin_kp)
  let y_kn = i(vin_kn)
  wrdata model_ac_{$celsius}.dat y_hp y_hn y_lp y_ln a_ota y_kp y_kn
  destroy all
end

* NETWORKS AT A SECOND CODE
* last, so that one reset serves; the temperature goes back to the fit's
alterparam fit_hi = ALT_HI
alterparam fit_lo = ALT_LO
reset
option temp=FIT_CELSIUS
op
let iptat = @b.xref_hp.bref[i]
echo model_alt_code
print i(vin_hp) i(vin_hn) i(vin_lp) i(vin_ln) iptat
quit
.endc
