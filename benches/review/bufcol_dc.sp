* bufcol: column level and small-signal gain with OUT stepped over its range, 2 pF on COL
.include benches/fixture.sp
.include ip/ibias.sp
.include ip/bufcol.sp

* BIAS
vsup vdd 0 {vdd}
xref vcm iref vdd 0 references
xbias iref vbn itrim vdd 0 ibias
* the trim DAC's input diode sits near 0.42 V
vtrim itrim 0 0.42

* BUFFER
vout out 0 dc 0.8 ac 1
vsel col_sel 0 {vdd}
xbuf out col col_sel vbn vdd 0 bufcol
ccol col 0 2p

.control
foreach level 0.45 0.6 0.8 1.0 1.05
  alter vout dc = $level
  op
  let col_v = v(col)
  echo "step out=$level"
  print col_v
  ac lin 1 1 1
  let gain = real(v(col))
  print gain
end
quit
.endc
.end
