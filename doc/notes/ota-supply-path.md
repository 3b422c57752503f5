# Supply ripple reached IN through the OTA input pair's well

Cause: the OTA's input pair (pfet_01v8_lvt, 300/2.5 each) had its n-well on VDD, kept there for the body effect that lifted the tail. In weak inversion each gate couples 1.06 pF to its well (cgb at tt), so the inverting gate put about 1.1 pF from VDD onto IN. An AC source in series with the supply, referred to the input through the channel's own Zt, gave 705 fA per mV of VDD at 100 Hz in the hi range at tt, 7 % of the hi full scale, and ten times that per decade above. Rippling one block's supply at a time in a scratch copy of the psrr deck put 702 of those 705 fA/mV on the OTA.

Fix: the pair's well goes to its tail, so it follows the inputs. Without body effect the tail sits 0.12 to 0.17 V lower, and with nothing else changed the input drains came within 0.13 to 0.23 V of it at fs and ff_hot, where A0 fell to 71 to 79 dB. The drains are now held lower by the same amount.

- The mirror diode and its load are nfet_01v8_lvt at the same 30/3, which puts both drains 0.13 V lower at tt. Their 1/f at IN fell from 48 and 51 fA rms to 16 fA rms each at tt (flicker review deck in a scratch copy, extracted core).
- The degeneration resistors went from 71 to 60 kOhm (load gm 0.23 of the input gm, from 0.16). Their drop is 0.14 to 0.27 V over the crossings.
- The drain-balance resistor went from 71 to 23 kOhm, since the drive's VGS is now 0.13 V above the mirror's. The drains part by up to 50 mV over the resistor corners.
- The drive was tried in lvt as well. Its gds of 1.16 uS against 0.60 uS took 4.6 dB off A0, and at 24/2 it left the load 0.12 V of VDS at ff_hot with the passives high, so it stays nfet_01v8.
- The well's junction to the substrate now loads the tail, 250 fF in the schematic's wire load.

Smallest VSD of the two input devices and A0 at 1 Hz (operating point and ac of the OTA open-loop review deck in a scratch copy, plain ngspice, extracted core):

| crossing | well on VDD | well on tail alone | well on tail, lvt load |
|---|---|---|---|
| fs | 0.333 V, 82.5 dB | 0.194 V, 77.3 dB | 0.350 V, 82.6 dB |
| ff_hot | 0.402 V, 83.3 dB | 0.229 V, 79.2 dB | 0.391 V, 83.2 dB |
| ff_hot, 1.62 V | 0.347 V, 82.7 dB | 0.235 V, 79.4 dB | 0.392 V, 83.1 dB |
| ff_hot, passives high | 0.306 V, 82.3 dB | 0.133 V, 71.3 dB | 0.316 V, 83.1 dB |
| ss 70 C | 0.368 V, 83.4 dB | 0.285 V, 82.1 dB | 0.457 V, 84.1 dB |

The tail device keeps 0.285 V of VSD at ss_cold, against 0.227 V with the well on VDD.

Input-referred current per mV of VDD, in fA (psrr bench, `signoff sim signoff/aegpyrochannel.toml psrr --corner C`, extracted core):

| corner | hi 5 Hz | hi 100 Hz | lo 5 Hz | lo 100 Hz |
|---|---|---|---|---|
| tt, well on VDD | 35.4 | 705 | 47.3 | 702 |
| ss_cold, well on VDD | 38.7 | 771 | 49.6 | 767 |
| ff_hot, well on VDD | 32.7 | 650 | 45.8 | 647 |
| tt | 3.10 | 9.05 | 31.6 | 32.1 |
| ss_cold | 3.01 | 12.1 | 31.3 | 32.2 |
| ff_hot | 3.17 | 8.93 | 32.4 | 32.9 |

What is left, with the ripple on one block's supply at a time (scratch copy of the psrr deck, tt, extracted core), in fA/mV:

| path | hi 5 Hz | hi 100 Hz | lo 5 Hz | lo 100 Hz |
|---|---|---|---|---|
| column buffer, 32 mV at COL per V of VDD | 3.19 | 3.15 | 31.9 | 32.1 |
| OTA, its three supply connections together | 0.30 | 5.55 | 0.34 | 5.57 |
| selected range line, logic high at VDD | 0.11 | 2.18 | 0.10 | 2.06 |
| feedback core's own supply net | 0.06 | 1.18 | 0.04 | 0.80 |
| fixture's 1 GOhm from VDD into IREF | 0.01 | 0.08 | 0.05 | 0.10 |
| each set trim code line | below 0.001 | 0.011 | below 0.001 | 0.025 |

Split the same way on the schematic core, the selected network's element followers, whose drains are on VDD, give 1.17 fA/mV at 100 Hz in the hi range, and the replica servo's pmos 0.61 and the trim DAC 0.43, which cancel in part since both hang on the same bias line.

The OTA's share is 9.2 fA/mV at 100 Hz at ss_cold. Its bias line vbp follows VDD only to 3.7 mV per V, because the bias sink's 38 nS works against the bias diode's 10.4 uS, and the tail device adds its own 205 nS. The tail current then moves by about 7 % per V, and the tail by 3.9 mV per V at 100 Hz, which reaches IN through the pair's 1.65 pF of gate capacitance to its source and well. The column buffer's share is flat and so sets both ranges at 5 Hz.

The same tail path carries the bias leg's 1/f to IN. The bias sink's share rose from 4.5 to 21 fA rms at tt in the flicker review deck, still below either input device's 39 to 42 fA.

The channel's other figures at tt, ss_cold and ff_hot moved little (signoff sim, extracted core). noise_hi went from 166.9, 160.9 and 176.4 fA rms to 158.3, 152.1 and 168.0, bw_hi at ss_cold from 524.8 to 523.1 Hz, and pm_hi and pm_lo by less than 0.3 deg.

Over the nine review crossings (`make review-crossings`, extracted core) the OTA's open-loop gain is 82.6 to 84.1 dB, against 82.3 to 83.8 dB before. Its systematic offset now follows the resistor corner, from -0.62 mV (ff 70 C, passives high) to +0.34 mV (0 C, passives low), against -0.09 to -0.44 mV before, because the drain-balance resistor no longer equals the degeneration. That is about one sigma of its mismatch offset, since OUT moves 5.36 mV rms in the hi range over the swing review's 40 samples at ss_cold, 0.49 mV at the input. At the two hot crossings with the passives high it turns the DC voltage across the hi chain negative, and bw_hi there fell from 549 to 505 Hz (ss 70 C) and from 599 to 545 Hz (ff 70 C). With the clamp left out of a scratch copy, both signs of that voltage give the same hi response at ss 70 C. The clamp's up device, whose gate is on OUT and whose drain and source swap with that sign, sits between OUT and IN, so its modelled capacitance across the chain changes with the sign.
