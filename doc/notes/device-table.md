# Device table

The table was run with plain ngspice .dc sweeps on single devices at each corner (kit models of sky130A, schematic). The pseudo-resistor unit carries its I0 with its source and well at VCM and 0.3 V across it (0.5 V for the pfet_01v8 rows, with VCM at 0.80 V). The follower is an nfet_01v8 with its body at its source.

| quantity | tt 27 C | ss 0 C 1.62 V | ff 70 C 1.98 V | sf 27 C | fs 27 C |
|---|---|---|---|---|---|
| V_SG, pfet_01v8_lvt 0.7/5.6 at 20.7 pA | 0.132 V | 0.294 V | -0.069 V | 0.284 V | -0.025 V |
| V_SG, pfet_01v8_lvt 0.7/5.6 at 166 pA | 0.220 V | 0.376 V | 0.028 V | 0.370 V | 0.064 V |
| V_SG, pfet_01v8 1/1 at 20.7 pA | 0.525 V | 0.605 V | 0.405 V | 0.576 V | 0.473 V |
| V_SG, pfet_01v8 1/1 at 83 pA (boost x4) | 0.575 V | 0.653 V | 0.461 V | 0.627 V | 0.524 V |
| V_SG, pfet_01v8 1/1 at 166 pA (boost x8) | 0.602 V | 0.679 V | 0.490 V | 0.653 V | 0.550 V |
| V_GS, follower nfet_01v8 2/2 at 10 nA | 0.425 V | 0.475 V | 0.356 V | 0.395 V | 0.455 V |
| V_GS, follower nfet_01v8 2/2 at 100 nA | 0.521 V | 0.564 V | 0.465 V | 0.491 V | 0.552 V |
| V_SG, OTA input pfet_01v8_lvt 300/2.5 at its 2.9 to 3.8 uA, well at VDD | 0.534 V | 0.609 V | 0.433 V | 0.647 V | 0.416 V |
| V_GS, column follower nfet_03v3_nvt 4.5/0.9 at 4 uA | 0.114 V | 0.162 V | 0.059 V | 0.061 V | 0.167 V |
| V_GS, nfet_01v8 2/2 at 1 nA | 0.335 V | 0.393 V | 0.253 V | 0.305 V | 0.365 V |
| V_GS, nfet_01v8_lvt 2/2 at 1 nA | 0.242 V | 0.298 V | 0.167 V | 0.212 V | 0.272 V |

The lvt unit sits near V_SG = 0 at pA currents and goes negative at ff and fs, so no NMOS follower can hold its gate there. The regular pfet_01v8 unit needs 0.40 to 0.60 V, which a 2/2 nfet_01v8 follower gives at 10 nA to 1 uA. The halves are therefore pfet_01v8 at 1/1 (2/2 units were tried, see pretrim-spread.md). The follower current is 16 to 610 times Idac over the corners (design review run R2), about 100 nA at tt.

- VCM is 0.80 V. The element gates then sit at VCM - V_SG, which is 0.28 V at tt and 0.20 V at ss_cold without boost (operating points of design review run R2).
- The boost factor is 4. It lowers the gates by a further 50 mV, and the sinks need 0.1 V. A boost of 8 would leave 0.12 V at ss_cold with no margin for mismatch, so 4 was kept.
- The OTA rows were taken with VCM at 0.72 V and 2 pF on OUT. At 0.80 V the OTA's headroom at ss_cold is 0.80 + 0.61 + 0.12 V against 1.62 V, a margin of 91 mV.
- The OTA input row was taken with the pair's well at VDD. The well now sits on the tail, to keep the supply off IN, so the pair has no body effect and its V_SG is 0.12 to 0.17 V lower. That adds to the headroom at ss_cold (the tail device keeps 0.285 V there) and takes as much from the input drains, which the lvt loads give back (note "Supply ripple reached IN through the OTA input pair's well").
- The column follower's V_GS keeps COL between 0.45 and 0.9 V for OUT of 0.6 to 1.0 V at every corner.
