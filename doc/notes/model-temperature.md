# The model's capacitances step with the sign of out - in, not with temperature

Cause: the kit's transistors split their channel charge 40/60 between drain and source (xpart = 0). A device at zero drain-source voltage has a capacitance that steps when that voltage changes sign. Both halves of every element and both clamp devices sit there, and their sign is that of the channel's out - in. That offset is the OTA's offset driven through the detector's shunt, against the junction leakage at in, which grows with temperature until it takes over. With the 1 GOhm shunt the sign changes near 65 C (hi) and 59.5 C (lo), as the earlier model bench's offset grid found at tt. With 10 GOhm the shunt's current is ten times smaller, and the transistors' 1 kHz hi response in the table jumps between 27 and 50 C instead. The earlier model put its step in temperature, where the 1 GOhm fixture's nominal die changes sign, so it could not follow another shunt or another OTA offset.

Fix:
- Each element's capacitance is a charge of the element's own voltage, and each joint's a charge of the joint's voltage against in, whose sign at dc is that of out - in. The clamp's is a charge of out - in. The derivative of each steps from its minus to its plus value over vsign in out - in (each element sees a sixth of it). Every step is a charge of one voltage, so the model stays continuous-time and charge-conserving.
- vsign is 5 uV. The held blocks at 27 C take the whole step between -5 and +5 uV in the lo network and the clamp. The hi network's elements step one by one between -30 and +40 uV, each where its own current changes sign along the chain's leakage (the offset section of the model temperature review table).
- The model bench holds both networks and the clamp at 3 mV either side of in, in one copy for each sign, and fits the minus and plus values at the fit temperature. It runs the same blocks at the two other temperatures of 0, 27 and 70 C, which give each value a linear drift of its own.
- The model carries the junction leakage at in and the OTA offset's drift, so it makes its own out - in at any shunt. The mean current of the two held copies is the leakage alone, because the network's current is odd in out - in. The leakage fits base + leak exp(rate (T - tfit)) through the three temperatures. In the tt card it is 9.8 fA at 27 C in either range, and 470 fA (hi) and 903 fA (lo) at 70 C.
- The temperature step, its parameters and the bench's offset grid are gone. The bench runs in 57 s at tt (`signoff sim` wall time), against 127 to 182 s for the earlier bench on the same core. The channel's transistors at 100 Hz now run in a deck of their own, so the blocks' other temperatures no longer carry the two channels.

At ±3 mV the tt card gives cel 124.4 and 125.2 fF and cj 11.3 and 10.8 fF (hi), cel 956 and 967 fF and cj 41.2 and 35.9 fF (lo), and a clamp of 0.77 and -0.30 fF (minus, plus).

Result (the model temperature review table, written by make review-model-temperature from a model bench run at tt, the model against the extracted core, at 0, 27, 50, 60 and 70 C, 100 Hz and 1 kHz, both ranges, codes 5, 13 (typical) and 28):

| card | 1 GOhm shunt, worst point | missing 2 % | 10 GOhm shunt, worst point | missing 2 % |
|---|---|---|---|---|
| before, step in temperature | -2.29 % (60 C, 1 kHz, lo, code 5) | 1 of 60 | -7.55 % (60 C, 1 kHz, hi, code 5) | 10 of 60 |
| after, step with the sign of out - in | +1.51 % (60 C, 1 kHz, hi, code 13) | 0 of 60 | +1.55 % (70 C, 1 kHz, hi, code 5) | 0 of 60 |

The "before" row is the earlier model bench refitted at tt on the redrawn core, with its card run through the same table decks. Both rows were run before the OTA's input pair moved its well to the tail. The model rows stay met: model_hi and model_lo read 0.08 and 0.02 % at tt, 0.09 and 0.02 % at ss_cold, and 0.75 and 0.05 % at ff_hot (signoff sim, extracted core, same design).

With the OTA's well on its tail the card was refitted at tt and the table rerun (doc/review/model_temperature.txt). One point of 120 now misses the aim: -2.25 % at 60 C, 1 kHz, lo, code 5, with the 1 GOhm shunt. The worst point is +1.00 % at 27 C and -0.79 % at 70 C with 1 GOhm, and -1.59 % (0 C, 1 kHz, hi, code 5) with 10 GOhm. The new OTA offset moves the lo range's sign change close to 60 C, where the model sits up to one step from the transistors, as described below. The miss stays in the table.

What is left: the clamp's capacitance also moves with out - in over millivolts on either side of its step, and the model holds it at its values at ±3 mV. The largest errors that remain, at 1 kHz in hi, come from there. The hi network's staircase is wider than vsign, so near its own sign change the model may sit up to one step from the transistors.

## The record failed once the joints stepped with the element's voltage

Cause: the first version stepped each joint's capacitance with the sign of the element's voltage and referred its charge to in. The charge then hung on two voltages, and with a step of a few microvolts its transcapacitance grew very large whenever an element crossed zero with its joint away from in. The model bench's two-second record stopped at ss_cold (at 1.75 ns) and at ff_hot (at the change to lo) with "timestep too small".

Fix: the joint's step follows the joint's own voltage against in, a charge of one voltage like the others. The record runs at all three corners.
