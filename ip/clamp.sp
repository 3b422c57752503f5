.subckt clamp in out vcm vss

* Both devices are nfets in the substrate, so every junction on in is n+ to vss and leaks a
* fixed current. A p+ junction between in and out would leak as a conductance, 2 pS at
* ff_hot for the smallest drain.

* DOWNWARD
* takes the lamp current from in once out falls about 0.45 V below vcm; l=16 holds it to
* 30 fA at 100 mV and ff_hot, and it still carries 0.9 nA with out at 0.24 V at ss_cold
xdown in vcm out vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UPWARD
* diode from out with its source on in, so body effect raises its threshold; l=4 gives
* 0.9 nA at 0.63 V above vcm at ss_cold, inside the ota's swing
xup out out in vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clamp
