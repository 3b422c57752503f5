.subckt fbnet in out sel vf m1 m2 m3 m4 g1 g2 g3 g4 vdd vss units=1 mw=9.6 ml=9.6

* CHAIN
x1 out n1 m1 g1 vf vdd vss prcell units={units} mw={mw} ml={ml}
x2 n1 n2 m2 g2 vf vdd vss prcell units={units} mw={mw} ml={ml}
x3 n2 n3 m3 g3 vf vdd vss prcell units={units} mw={mw} ml={ml}
x4 n3 end m4 g4 vf vdd vss prcell units={units} mw={mw} ml={ml}

* RANGE SWITCH
* nmos only, so no p+ junction at in; l=1 keeps its off leakage at fA
xsw end sel in vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fbnet
