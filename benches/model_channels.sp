* CONTROLS
* plain levels, because the model reads its pins against a threshold and loads none
.subckt model_controls sel_hi sel_lo code0 code1 code2 code3 code4 boost vss hi=1 code=16
vsh sel_hi vss {vdd*hi}
vsl sel_lo vss {vdd*(1-hi)}
xbits code0 code1 code2 code3 code4 vss bits code={code}
vb boost vss 0
.ends model_controls

* CHANNEL MODEL, ONE COPY A RANGE
* the fixture's 1 GOhm detector shunt, which the temperature table also sets to 10 GOhm
.param shunt=1g
xsup_h vdd_h 0 supply
xref_h vcm_h iref_h vdd_h 0 references
xdet_h in_h vcm_h detector shunt={shunt}
idet_h vcm_h in_h dc 0 ac 1
xctl_h sel_hi_h sel_lo_h c0_h c1_h c2_h c3_h c4_h b_h 0 model_controls hi=1 code={code_hi}
nchan_h in_h vcm_h iref_h col_h vdd_h sel_hi_h sel_lo_h c0_h c1_h c2_h c3_h c4_h b_h vdd_h 0 aegchan
ccol_h col_h 0 2p

xsup_l vdd_l 0 supply
xref_l vcm_l iref_l vdd_l 0 references
xdet_l in_l vcm_l detector shunt={shunt}
idet_l vcm_l in_l dc 0 ac 1
xctl_l sel_hi_l sel_lo_l c0_l c1_l c2_l c3_l c4_l b_l 0 model_controls hi=0 code={code_lo}
nchan_l in_l vcm_l iref_l col_l vdd_l sel_hi_l sel_lo_l c0_l c1_l c2_l c3_l c4_l b_l vdd_l 0 aegchan
ccol_l col_l 0 2p
