* trim: transimpedance at 100 Hz of one range, code and temperature at a time

.param hi=1 code=16

xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector
idet vcm in dc 0 ac 1
xctl sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 controls hi={hi} code={code}
vsel col_sel 0 {vdd}
xchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 channel
ccol col 0 2p
