* ibias: trim current and mirrored currents, with the OTA, column buffer and trim DAC as loads
.include benches/fixture.sp
.include ip/trimdac.sp
.include ip/ota.sp
.include ip/ibias.sp
.include ip/bufcol.sp

* BIAS
vsup vdd 0 {vdd}
vref vcm 0 0.8
biref vdd iref_source i = 1u*(temper+273.15)/300.15
vref_sense iref_source iref 0
xbias iref vbn itrim_sense vdd 0 ibias
vtrim_sense itrim_sense itrim 0

* LOADS
* the OTA as a follower holds out near vcm, where the buffer and the second stage sit in the channel
xota vcm out out vbn vdd 0 ota
xbuf out col col_sel vbn vdd 0 bufcol
vsel col_sel 0 {vdd}
ccol col 0 2p
xbits b0 b1 b2 b3 b4 0 bits code=16
vboost boost 0 0
vidac idac 0 0.55
xdac itrim b0 b1 b2 b3 b4 boost idac vbp vdd 0 trimdac

.control
op
let iref_ua = i(vref_sense) * 1e6
print iref_ua
let itrim_na = i(vtrim_sense) * 1e9
print itrim_na
let trim_ratio = i(vtrim_sense) / i(vref_sense)
print trim_ratio
let tail_ua = abs(@m.xota.xmp_tail.msky130_fd_pr__pfet_01v8[id]) * 1e6
print tail_ua
let second_stage_ua = abs(@m.xota.xmn_drive.msky130_fd_pr__nfet_01v8[id]) * 1e6
print second_stage_ua
let ota_bias_ua = abs(@m.xota.xmn_bias.msky130_fd_pr__nfet_01v8[id]) * 1e6
print ota_bias_ua
let buffer_ua = abs(@m.xbuf.xmn_sink.msky130_fd_pr__nfet_01v8[id]) * 1e6
print buffer_ua
let out_v = v(out)
print out_v
quit
.endc
.end
