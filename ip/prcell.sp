.subckt prcell a b m g vf vdd vss units=1 mw=8.35 ml=8.35

* HALVES
* shared source m, well tied to m
* m repeats the unit and mult scales its mismatch, so the sum varies as separate units would
xh1 a g m m sky130_fd_pr__pfet_01v8 w=1 l=1 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 1/1, the replica's geometry
xh2 b g m m sky130_fd_pr__pfet_01v8 w=1 l=1 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regular vt: lvt sits near v_sg=0 at pA

* FOLLOWER
* isolated p-well with body at its source, so g tracks m at unity slope
xf vdd m g g sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 um2 for matching; w/l=1 keeps i_f high and the gate pole fast
xs g vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the replica sink

* FEEDBACK CAPACITORS
* four units across the whole element, top plates on b and bottom plates on a. Across the halves
* they took four times the area for the same capacitance, and the bottom plates' load to the
* substrate on every joint of the chain made the hi transimpedance peak 21 % near 400 Hz.
xc1 b a sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
xc2 b a sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
xc3 b a sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
xc4 b a sky130_fd_pr__cap_mim_m3_1 w={mw} l={ml}
.ends prcell
