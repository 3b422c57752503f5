.subckt replica vcm idac vf vfs rg vbp vdd vss

* REPLICA HALF
* m_units = 30 hi units, so the nominal die trims near code 13 in both ranges and the span keeps
* room above for the slow tail of the hi chain; source and well at vcm, drain takes idac alone
xr idac rg vcm vcm sky130_fd_pr__pfet_01v8 w=1 l=1 m=30 mult=30 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA FOLLOWER
* eight of the element follower and sink, at eight times the current: their mismatch moves
* every element at once. vfs is vf joined a level up, so the servo loop can be opened.
xf vdd vcm rg rg sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs rg vfs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SERVO
* idac high steals bias from the vf diode, which lowers every follower current
xpb vf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 mult=3 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 300 nA from the trim reference line
xn1 vf idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets idac near 0.5 V
xn2 vf vf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ 1/8 of a sink: fast enough for the loop, under the bias when boosted at ss_cold
xcc idac vf sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ miller across the inverting stage: splits the idac and vf poles

.ends replica
