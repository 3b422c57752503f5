# The OUT wire tripled the hi feedback capacitance

Cause: in the first drawing of the six-element core the OUT wire ran through the shared wiring channel beside every element's joints and wells. A capacitance C from OUT to a chain node a fraction x of the way to IN bypasses that part of the chain and adds about C x to the feedback capacitance. The extraction held 2.4 fF from OUT to the last hi joint, 4.8 fF to the fourth element's well, and 28 fF between the wells of the first two hi elements. The effective hi Cf was 42.9 fF against about 15 fF intended (design review run R5 deck on the extracted core), and the channel's hi bandwidth fell to 293 Hz at tt.

Fix: each network is drawn as a bank in chain order, one column an element, with vss shields on metal3 and metal4 between the columns. OUT reaches only the first element and IN only the range switches. Each column holds its element's four MIM units in the order a, b, b, a, so both halves share a centroid, and dummy units tied to vss close each bank at its ends and along its outer edge. The largest couplings left are 0.07 fF from OUT to any hi well and 0.07 fF between hi nodes that are not neighbours. The MIM units were then sized on the extracted core (7 x 13 um hi, 24 x 25 um lo) for 1.1 kHz (hi) and 1.0 kHz (lo) at tt. Later the units were put across whole elements and resized, because the bottom plates on the joints made the hi range peak (doc/notes/hi-peaking.md). The shields between the columns then went, because they put about 7 fF on every joint, and only the two end shields of each bank remain. Chain nodes that are not neighbours still couple by less than 0.02 fF without them (same note).
