* CHANNEL, ONE COPY A RANGE
* the fixture's 1 GOhm detector shunt, which the temperature table also sets to 10 GOhm
.param shunt=1g
xsup_th vdd_th 0 supply
xref_th vcm_th iref_th vdd_th 0 references
xdet_th in_th vcm_th detector shunt={shunt}
idet_th vcm_th in_th dc 0 ac 1
xctl_th sel_hi_th sel_lo_th c0_th c1_th c2_th c3_th c4_th b_th vdd_th 0 controls hi=1 code={code_hi}
xchan_th in_th vcm_th iref_th col_th vdd_th sel_hi_th sel_lo_th c0_th c1_th c2_th c3_th c4_th b_th vdd_th 0 channel
ccol_th col_th 0 2p

xsup_tl vdd_tl 0 supply
xref_tl vcm_tl iref_tl vdd_tl 0 references
xdet_tl in_tl vcm_tl detector shunt={shunt}
idet_tl vcm_tl in_tl dc 0 ac 1
xctl_tl sel_hi_tl sel_lo_tl c0_tl c1_tl c2_tl c3_tl c4_tl b_tl vdd_tl 0 controls hi=0 code={code_lo}
xchan_tl in_tl vcm_tl iref_tl col_tl vdd_tl sel_hi_tl sel_lo_tl c0_tl c1_tl c2_tl c3_tl c4_tl b_tl vdd_tl 0 channel
ccol_tl col_tl 0 2p
