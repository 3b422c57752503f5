* logic: chanctl RTL through d_cosim driving the channel model, pins and COL recorded

.param signal=5p

xsup vdd 0 supply
xref vcm iref vdd 0 references
xdet in vcm detector
idet vcm in {signal}
xctl clk rst_n range trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4
+ sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 chanctl
nchan in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd 0 aegchan
.model aegchan aegpyrochannel
vcs col_sel 0 {vdd}
ccol col 0 2p

* WIRE
* control lines as in the top level
cwsh sel_hi 0 15f
cwsl sel_lo 0 15f
cwb boost 0 15f
cwc0 code0 0 10f
cwc1 code1 0 10f
cwc2 code2 0 10f
cwc3 code3 0 10f
cwc4 code4 0 10f
