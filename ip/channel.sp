.subckt channel in vcm iref col col_sel sel_hi sel_lo code0 code1 code2 code3 code4 boost vdd vss

* BIAS
xbias iref vbn itrim vdd vss ibias

* AMPLIFIER
* detector on the inverting input, so out falls as detector current flows into in
xota vcm in out vbn vdd vss ota
xcore in out vcm itrim sel_hi sel_lo code0 code1 code2 code3 code4 boost vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd vss fbcore

* OVERLOAD CLAMP
* keeps the loop closed once the chain saturates, so in holds vcm through a lamp overload
xclamp in out vcm vss clamp

* WELL JUNCTIONS
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd vss fbcore_wells

* COLUMN
xbuf out col col_sel vbn vdd vss bufcol

* WIRE
cwin in vss 20f
cwout out vss 30f
.ends channel
