# OTA and column buffer against their first-cut budgets

The block runs (plain ngspice, VCM 0.72 V, 2 pF on OUT, five corners) missed four budget figures of the plan. None is a row of the specification, and the channel rows that depend on them are met.

| figure | budget | result | why |
|---|---|---|---|
| OTA white noise | at most 20 nV/rtHz | 19.9 to 21.7 nV/rtHz | lvt gm/Id tops out near 20 /V, so a 5 uA tail cannot reach it; the tail was raised to seven units (6.4 uA) |
| OTA GBW | 8 to 12 MHz | 7.6 MHz at ss_cold | the Miller capacitor was kept for phase margin at ff_hot |
| OTA current | tail about 5 uA | 12 uA plus a 1 uA bias leg | as above |
| column buffer gain | about 0.87 | 0.84 | the native follower sits in the substrate, so its body effect sets the gain; a deep n-well follower would push COL above 0.9 V |

Other fixes made while sizing:

- A pfet mirror of W=5 against W=25 came out 15 % low because the widths fall in different model bins. Every mirror keeps its devices at W of 7 um or more.
- nfet_01v8 flicker is about three times that of the lvt pfet per area, so the loads were weak-inversion devices with 71 kOhm source resistors (gm 0.16 of the input gm). A matching resistor in the other input drain, bypassed by 1.4 pF, removed the -2.5 to -5 mV systematic offset that the degeneration caused. The loads are now nfet_01v8_lvt with 60 kOhm (gm 0.23 of the input gm) and the drain-balance resistor is 23 kOhm (note "Supply ripple reached IN through the OTA input pair's well").
- With the input pair's well on its tail, A0 fell to 70 to 73 dB at fs and ff_hot, so the well first went to VDD. That put about 1.1 pF from VDD onto IN. The well is back on the tail, and the lvt loads and lighter degeneration keep the input drains saturated instead (same note).
- A single narrow device for itrim moved 13 % over the corners. Nine reference units in series hold it to 2 %.
