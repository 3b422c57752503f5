# The model's hi transimpedance at 1 kHz missed the transistors at 0 and 70 C

Cause: the kit's transistors split their channel charge 40/60 between drain and source (xpart = 0), so a device at zero drain-source voltage has a transcapacitance that jumps when that voltage changes sign. Both halves of every element and both clamp devices sit there. The channel holds out a few millivolts from in. The OTA's offset drives a current through the detector's 1 GOhm shunt, and the junction leakage at in grows with temperature until it takes over. In the model bench at tt (extracted core), out - in changes sign at 65.1 C in the hi range and at 59.5 C in lo. The bench used to hold every network and the clamp at exactly zero offset, on the jump itself, and it fitted their capacitances at 27 C alone. Near 1 kHz the hi range is set by about 40 fF of feedback capacitance, so the clamp's 1 fF moves it by several percent.

Fix:
- The model bench holds each network and the clamp at the channel's own in and out. It does so at the fit temperature and at 0 and 70 C, and it finds where the offset changes sign on a 5 C grid.
- The card gives each network capacitance and the clamp capacitance a slope (cel_tc, cj_tc, cclamp_tc) and a step (cel_step, cj_step, cclamp_step) across tstep_hi or tstep_lo. The OTA's gain and dominant pole get a slope (a0_tc, fp1_tc). Every coefficient comes from the block runs at the fit temperature and at one end.
- In the tt card the joints' capacitance steps by -2.2 % (hi) and -11.6 % (lo). The clamp goes from 0.81 fF at 27 C to -0.91 fF at 70 C. The kit gives it a negative value on that side, so the model lets cclamp take either sign.

Result (the model temperature review table, written by make review-model-temperature from a model bench run at tt, the model against the extracted core). Each entry is the worst point at that temperature, over both ranges, 100 Hz and 1 kHz, and codes 5, 13 (typical) and 28:

| card | 0 C | 27 C | 50 C | 60 C | 70 C | points missing 2 % |
|---|---|---|---|---|---|---|
| before, fitted at 27 C only | -3.10 % | -1.68 % | +0.90 % | +2.19 % | -5.46 % | 8 of 60 |
| after | -0.52 % | -0.42 % | +0.80 % | -1.95 % | +0.42 % | 0 of 60 |

The "before" row is the earlier tt card run through the same command. The model rows stay met: model_hi and model_lo read 0.13 and 0.13 % at tt, 0.18 and 0.15 % at ss_cold, and 0.92 and 0.00 % at ff_hot (signoff sim, extracted core).

The step sits where this fixture's offset changes sign on the nominal die. A detector with another shunt, or a die with another OTA offset, moves that temperature, and the model does not follow. Near the step the model can be off by up to the size of the step, as at 60 C in lo, half a kelvin past tstep_lo. The transistors' own hi response at 1 kHz jumps by about 5 % at that temperature. This comes from the device model, not the circuit, so it reaches every transistor bench whose out - in sits near zero.
