.subckt fbnet in out sel vf m1 m2 m3 m4 m5 m6 g1 g2 g3 g4 g5 g6 vdd vss units=1 mw=8.35 ml=8.35

* CHAIN
* Six elements saturate at 12 Ut / Rf, 1.8 times the lo full scale at ss_cold. With four the
* margin was 1.2, and one weak half in eight dies lost the loop at full scale.
x1 out n1 m1 g1 vf vdd vss prcell units={units} mw={mw} ml={ml}
x2 n1 n2 m2 g2 vf vdd vss prcell units={units} mw={mw} ml={ml}
x3 n2 n3 m3 g3 vf vdd vss prcell units={units} mw={mw} ml={ml}
x4 n3 n4 m4 g4 vf vdd vss prcell units={units} mw={mw} ml={ml}
x5 n4 n5 m5 g5 vf vdd vss prcell units={units} mw={mw} ml={ml}
x6 n5 end m6 g6 vf vdd vss prcell units={units} mw={mw} ml={ml}

* RANGE SWITCH
* nmos only, so no p+ junction at in; l=1 keeps its off leakage at fA
xsw end sel in vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fbnet
