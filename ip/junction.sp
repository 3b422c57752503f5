* Well diodes of the kit with rs and ik left out. The kit's own diodes carry rs = 9e-10 Ohm,
* whose internal node swamps pA currents in double precision (a follower at 23 nA balanced
* against a sink at 19 fA passed as an operating point).
*
* The wells sit in the drawn core, whose extraction already holds their capacitance (Magic's
* 120 aF/um2 to the substrate or to the deep n-well). The models therefore carry the junction
* current alone, with cj and cjsw at zero, so the capacitance is not counted twice.

.model well_nw d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.4509 pb=0.5348 cjsw=0 mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-018 jsw=4.94e-018 n=1.0791 bv={16.848/sw_func_nw_pw_cj} ibv=0.00106
+ eg=1.17 xti=5.2 tref=30 gap1=0.000473 gap2=1110

.model well_pwdnw d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.33982 pb=0.58758 cjsw=0 mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110

.subckt fbcore_wells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd vss
* the extraction leaves out every well's junction current to the substrate or to the deep n-well
* element n-wells, hi then lo
dmh1 vss mh1 well_nw area=12.07 pj=14.18
dmh2 vss mh2 well_nw area=12.07 pj=14.18
dmh3 vss mh3 well_nw area=12.07 pj=14.18
dmh4 vss mh4 well_nw area=12.07 pj=14.18
dmh5 vss mh5 well_nw area=12.07 pj=14.18
dmh6 vss mh6 well_nw area=12.07 pj=14.18
dml1 vss ml1 well_nw area=78.02 pj=60.62
dml2 vss ml2 well_nw area=78.02 pj=60.62
dml3 vss ml3 well_nw area=78.02 pj=60.62
dml4 vss ml4 well_nw area=78.02 pj=60.62
dml5 vss ml5 well_nw area=78.02 pj=60.62
dml6 vss ml6 well_nw area=78.02 pj=60.62
* follower p-wells
dgh1 gh1 vdd well_pwdnw area=25 pj=20
dgh2 gh2 vdd well_pwdnw area=25 pj=20
dgh3 gh3 vdd well_pwdnw area=25 pj=20
dgh4 gh4 vdd well_pwdnw area=25 pj=20
dgh5 gh5 vdd well_pwdnw area=25 pj=20
dgh6 gh6 vdd well_pwdnw area=25 pj=20
dgl1 gl1 vdd well_pwdnw area=25 pj=20
dgl2 gl2 vdd well_pwdnw area=25 pj=20
dgl3 gl3 vdd well_pwdnw area=25 pj=20
dgl4 gl4 vdd well_pwdnw area=25 pj=20
dgl5 gl5 vdd well_pwdnw area=25 pj=20
dgl6 gl6 vdd well_pwdnw area=25 pj=20
dgr rg vdd well_pwdnw area=200 pj=160
.ends fbcore_wells
