.subckt ota inp inn out vbn vdd vss

* BIAS
* same L=8 unit as tail and load
xmp_bias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same unit as the reference diode
xmn_bias vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* seven units, 6.4 uA after the VSD loss
xmp_tail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=8 ad=16.24 as=16.24 pd=60 ps=60

* INPUT PAIR
* The pair's n-well goes to tail, not to vdd. In weak inversion each gate couples
* about 1.1 pF to its well, which on vdd put the supply onto the detector node.
* On tail the well follows the inputs. Without body effect the tail sits 0.12 to
* 0.17 V lower, so the lvt mirror and lighter degeneration below hold the input
* drains that much lower. While vdd ramps, inn sees only gate oxide, so no
* junction can pull the detector node.
* 750 um2 keeps 1/f under budget
xmp_inp drain1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2.5 ad=87 as=87 pd=304 ps=304
* matched to the inp device
xmp_inn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2.5 ad=87 as=87 pd=304 ps=304

* DRAIN BALANCE
* The resistor lifts drain1 to the mirror's drain, so both input drains sit at
* equal VSD. This nulls the systematic offset and stops tail noise turning
* differential. The lvt mirror's VGS is 0.13 V below the drive's, so the resistor
* is that much smaller than the degeneration, and the drains part by up to 50 mV
* over the resistor corners. The MIM shorts it above a few MHz to keep phase margin.
* 23 kohm balances the drains at tt
xrx drain1 stage1 vss sky130_fd_pr__res_high_po w=0.69 l=48
* 1.4 pF, corner near 5 MHz
xcx stage1 drain1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* MIRROR LOAD
* 90 um2 in weak inversion for 1/f; lvt puts the input drains 0.13 V lower
xmn_mirror mirror mirror dm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=34 ps=34
* matched to the mirror diode
xmn_load stage1 mirror dl vss sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=34 ps=34
* 60 kohm cuts load gm to 0.23 gm_in; its 0.14 to 0.27 V drop leaves the pair 0.3 V of VSD at fs and ff_hot
xrm dm vss vss sky130_fd_pr__res_high_po w=0.69 l=127
* matched to the mirror side
xrl dl vss vss sky130_fd_pr__res_high_po w=0.69 l=127
* bypass lifts the mirror pole
xcdm dm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* matched to the mirror side
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SECOND STAGE
* weak inversion keeps gm high
xmn_drive out stage1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* six units, 5.6 uA
xmp_source out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=52 ps=52

* COMPENSATION
* 43 kohm puts the zero near the second pole
xrz stage1 comp vss sky130_fd_pr__res_high_po w=0.69 l=90
* 1 pF sets GBW near 9 MHz
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE LOAD
cw_tail tail vss 8f
* the pair's n-well to the substrate, about 2300 um2 and 290 um of edge at 1.2 V reverse
cw_well tail vss 250f
cw_stage1 stage1 vss 5f
cw_drain1 drain1 vss 4f
cw_mirror mirror vss 4f
cw_vbp vbp vss 6f
cw_comp comp vss 2f

.ends ota
