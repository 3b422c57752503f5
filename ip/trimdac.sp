.subckt trimdac iref code0 code1 code2 code3 code4 boost idac vbp vdd vss

* REFERENCE
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 100 nA in, 1:50 to the fine line in whole units
xnb vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 100 nA for the pmos line
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1 p3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ 2 nA
xp3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp4 line p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6

* BOOST
* three more line currents, so every leg runs at four times its current; nothing added on idac
xp5 pb p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpsw line nb pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=2, so its off leakage stays far below the 2 nA line
xnd line line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=96 mult=96  $ 96 units, lsb = 2 nA / 96

* LEGS
* every leg repeats the 0.42/16 unit with its gate on the line; m repeats the unit and mult
* scales its mismatch
xbase idac line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=24 mult=24  $ base b = 24
xl0 d0 line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1 d1 line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
xl2 d2 line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
xl3 d3 line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
xl4 d4 line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16

* STEERING
* A clear bit parks its leg on vdd instead of turning it off. The switch to idac then has
* its source on idac and its gate 0.5 V below it, so it leaks nothing at 70 C, where a leg
* off at vgs = 0 leaked a third of an lsb. l=2 keeps short devices off idac.
xon0 idac code0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark0 vdd n0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn0 n0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp0 n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xon1 idac code1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark1 vdd n1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn1 n1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xon2 idac code2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark2 vdd n2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2 n2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xon3 idac code3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark3 vdd n3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn3 n3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 n3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xon4 idac code4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark4 vdd n4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn4 n4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp4 n4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xinvnb nb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvpb nb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trimdac
