* trim session case: zt of 1 GOhm per hi unit over code + 24, an ideal PTAT reference
.param hi=1 code=16
.subckt reference iref vss
bref vss iref i = 1u*(temper+273.15)/300.15
rload iref vss 1k
.ends reference
xref iref 0 reference
idet 0 col dc 0 ac 1
rzt col 0 {(hi*10 + (1-hi))*1e9*40/(24+code)}
