# Kit well diodes broke pA operating points

Cause: the kit's n-well and p-well diodes carry rs = 9e-10 Ohm. The internal node this creates has a conductance near 1e10 S, and in double precision its current is only known to microamps. An operating point of the replica servo passed with 23 nA leaving the follower and 19 fA entering the sink.

Fix: ip/junction.sp holds the same diode models with rs and the high-injection knee left out. Its capacitance matches the kit's to the digit at 0.8 V. The simulations also set gmin and abstol to 1e-15, because the default 1 pS and 1 pA are the size of the signal.

Once the core was drawn, the diodes moved out of the core's netlist (signoff's LVS refuses a device that is not the kit's) into the subcircuit fbcore_wells, attached one level up at the well ports of fbcore. Magic already extracts each well's capacitance (120 aF/um2 to the substrate or to the deep n-well, about 1.5 fF on a hi element's well and 24 fF on the replica follower's), so the models now carry cj = cjsw = 0 and add only the junction current. Their areas and perimeters are the drawn wells.
