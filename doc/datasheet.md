# aegpyrochannel datasheet

aegpyrochannel reads a pyroelectric detector on SKY130. It is a resistive-feedback transimpedance amplifier with two ranges, 10 GOhm (hi) and 1 GOhm (lo), taken from the detector current at IN to the column output COL. The feedback of each range is a chain of six self-referenced sub-threshold PMOS pseudo-resistor elements, each bridged by four MIM units. A replica of the element's unit carries the current of a 5-bit trim DAC, and a servo sets every element's gate from it, so the feedback resistance follows process and temperature and is trimmed to within 10 % of nominal with one code a range. IREF is proportional to absolute temperature, which keeps the resistance flat over temperature.

A clamp of two long nfets between OUT and IN keeps the loop closed through a lamp overload. The controller chanctl selects the range make-before-break, passes the trim code of the selected range to the DAC, and holds a boosted settle state after reset.

```
            +---------------------------- fbcore (drawn) -------------------------+
 IREF -> ibias --itrim--> trimdac --Idac--> replica --VF (follower sinks)-------+ |
            | vbn          ^ code, boost      | VCM                             v |
            |              |                                                     |
 IN --------+------ sw_hi -- fbnet hi: 6 prcells, four MIM units an element ----+ |
 (detector) +------ sw_lo -- fbnet lo: 6 prcells, four MIM units an element ----+ |
            +-------------------------------------------------------------------|-+
            +------ clamp: two long nfets, conduct beyond about 0.45 V ---------+
 VCM --> ota (+)     IN --> ota (-)      ota out = OUT <------------------------+
 OUT --> bufcol (native follower, column switch) --> COL (2 pF)
 CLK RST_N RANGE TRIM_HI[4:0] TRIM_LO[4:0] --> chanctl --> SEL_HI SEL_LO CODE[4:0] BOOST
```

The feedback core (both networks, the replica and the trim DAC) is drawn in Magic. Every figure below that involves it comes from its Magic extraction, with the OTA, bias, column buffer, clamp and the kit buffers behind chanctl simulated from their schematics, unless a row says otherwise. chanctl runs as its RTL in ngspice through d_cosim.

## Pins

The pins are those of the top level subcircuit aegpyrochannel.

| pin | direction | level | function | needs from outside |
|---|---|---|---|---|
| IN | analog input | held at VCM by the loop | detector node: the OTA's inverting input, both range switches and the clamp | the detector between IN and VCM (20 pF, shunt of at least 1 GOhm) and nothing else, because 10 fA into IN is 0.1 mV at COL in the hi range |
| VCM | analog input | 0.80 V | input common mode: the OTA's non-inverting input, the replica's source and well, the gate of the clamp's down device, the detector's return | 0.80 V from the bench or the system's reference, which takes the detector current back (the benches use 1 kOhm with 100 pF to VSS) |
| IREF | current input | 1 uA at 27 C | bias reference of the OTA, the column buffer and the trim DAC, into an nfet_01v8 diode | 1 uA proportional to absolute temperature flowing into the pin, from the same source at trim and in use |
| COL | analog output | 0.45 to 0.9 V | column output of the native follower through the column switch. It falls as detector current flows into IN. | a 2 pF load |
| COL_SEL | digital input | VSS or VDD | high connects the follower to COL, low leaves COL open for another channel on the column | high while the channel is read |
| RANGE | digital input | VSS or VDD | high selects the hi range, low the lo range | CLK running through each change |
| TRIM_HI[4:0] | digital input | VSS or VDD | trim code of the hi range, bit 0 least significant | static levels from the system's non-volatile store. They reach the DAC unregistered, so bits that change with skew pass intermediate codes to it. |
| TRIM_LO[4:0] | digital input | VSS or VDD | trim code of the lo range | as for TRIM_HI |
| CLK | digital input | 32.768 kHz | chanctl's clock | running through reset, the settle state and each range change |
| RST_N | digital input | active low, asynchronous | puts chanctl into the settle state | low while VDD rises, released once VDD has settled (1 ms after the start of the ramp in the powerup bench) |
| VDD | supply | 1.62 to 1.98 V | analog blocks and logic | the benches use a source of 0.5 Ohm |
| VSS | ground | 0 V | substrate and every return | in ngspice, chanctl's bridges are referred to node 0, so VSS must be the bench ground |

In simulation each digital input reaches chanctl through a bridge that switches at VDD/2, and the benches drive every digital pin through 1 kOhm with 10 ns edges. Each output of chanctl reaches the analog blocks through a sky130_fd_sc_hd__buf_2, simulated as transistors. COL_SEL drives the column switch's own inverter.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V, 1.8 V typical |
| temperature | 0 to 70 C |
| VCM | 0.80 V, from the bench |
| IREF | 1 uA at 27 C into the pin, proportional to absolute temperature |
| CLK | 32.768 kHz, needed only through reset and the settle state and around a range change |
| detector | 20 pF with a shunt of at least 1 GOhm, between IN and VCM |
| COL load | 2 pF |
| full scale | 10 pA (hi) and 100 pA (lo), 100 mV at COL |
| lamp overload | ten times full scale for 100 ms, recovered within 20 ms without a range change |
| trim | at 1.8 V and 27 C, one 5-bit code a range, with the system's own IREF source |

VCM is 0.80 V because the element gates sit at VCM less the V_SG of a pfet_01v8 half at picoamps, 0.40 to 0.61 V over the corners, and the follower sinks below them need about 0.1 V (design note "Device table").

## Electrical characteristics

The corners are those of the specification's locked limits.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

Every figure in the next table comes from the CI run of commit 6326a37 (`signoff run signoff/aegpyrochannel.toml` in `.ci/run`, each bench's log under build/signoff/aegpyrochannel/spec), with the feedback core simulated from its extraction and the other blocks from their schematics. The minimum and maximum are taken over the three corners, with the corner that gives them in parentheses, and the typical value is tt. Where a row has several cases (shunts, signs, lamp levels, mismatch samples), each corner's figure is its worst case. Rows marked "own" are the project's own rows in signoff/aegpyrochannel.toml, and the others are the specification's.

| parameter | conditions | min | typ | max | limit | run |
|---|---|---|---|---|---|---|
| Zt(100 Hz) / 10 GOhm, hi | typical code 13 held | 0.954 (ff_hot) | 0.998 | 1.045 (ss_cold) | 0.6 to 1.6 | CI 6326a37, extracted core |
| Zt(100 Hz) / 1 GOhm, lo | typical code 13 held | 0.957 (ff_hot) | 0.994 | 1.040 (ss_cold) | 0.6 to 1.6 | CI 6326a37, extracted core |
| trimmed Zt error, hi | 40 samples at tt, trimmed at 27 C, worst of 0, 27 and 70 C | | | 4.60 % | at most 10 % | CI 6326a37, extracted core |
| trimmed Zt error, lo | as above | | | 2.89 % | at most 10 % | CI 6326a37, extracted core |
| error before trim, hi | 40 samples at tt, code 16, 27 C | -23.3 % | sigma 9.9 % | +15.6 % | reported | CI 6326a37, extracted core |
| error before trim, lo | as above | -23.6 % | sigma 8.5 % | +10.1 % | reported | CI 6326a37, extracted core |
| trim codes found | 40 samples at tt | 7 (hi), 7 (lo) | | 22 (hi), 20 (lo) | reported | CI 6326a37, extracted core |
| gain at 5 Hz, hi | chopped detector current through the whole channel, typical code | 0.945 (ff_hot) | 0.986 | 1.035 (ss_cold) | 0.95 to 1.05 at tt, 0.6 to 1.6 at every corner | CI 6326a37, extracted core |
| gain at 5 Hz, lo | as above | 0.951 (ff_hot) | 0.987 | 1.036 (ss_cold) | 0.95 to 1.05 at tt, 0.6 to 1.6 at every corner | CI 6326a37, extracted core |
| -3 dB bandwidth, hi | typical code | 892 Hz (ss_cold) | 1124 Hz | 1655 Hz (ff_hot) | 500 to 3000 Hz | CI 6326a37, extracted core |
| -3 dB bandwidth, lo | typical code | 920 Hz (ss_cold) | 1123 Hz | 1311 Hz (ff_hot) | 500 to 3000 Hz | CI 6326a37, extracted core |
| -3 dB bandwidth over mismatch, hi (own) | 40 samples at ss_cold and at ff_hot, typical code | 683 Hz (ss_cold) | | 1864 Hz (ff_hot) | 500 to 3000 Hz | CI 6326a37, extracted core |
| -3 dB bandwidth over mismatch, lo (own) | as above | 727 Hz (ss_cold) | | 1579 Hz (ff_hot) | 500 to 3000 Hz | CI 6326a37, extracted core |
| \|Zt(5 Hz)\| / \|Zt(100 Hz)\|, hi (own) | as above | 0.996 (ff_hot) | | 1.006 (ss_cold) | 0.95 to 1.05 | CI 6326a37, extracted core |
| \|Zt(5 Hz)\| / \|Zt(100 Hz)\|, lo (own) | as above | 1.002 (ff_hot) | | 1.010 (ss_cold) | 0.95 to 1.05 | CI 6326a37, extracted core |
| loop phase margin, hi | Tian double injection at the OTA output | 86.1 deg (ff_hot) | 88.7 deg | 89.3 deg (ss_cold) | at least 50 deg | CI 6326a37, extracted core |
| loop phase margin, lo | as above | 89.7 deg (ff_hot) | 90.5 deg | 90.5 deg (tt) | at least 50 deg | CI 6326a37, extracted core |
| replica servo phase margin | | 86.7 deg (ff_hot) | 87.6 deg | 88.3 deg (ss_cold) | at least 50 deg | CI 6326a37, extracted core |
| input noise, hi | 1 Hz to 1 kHz, detector shunt included, .noise | 152.2 fA rms (ss_cold) | 158.4 fA rms | 168.2 fA rms (ff_hot) | at most 300 fA rms (stretch 200) | CI 6326a37, extracted core |
| input noise, lo | as above | 180.5 fA rms (ss_cold) | 189.7 fA rms | 203.6 fA rms (ff_hot) | reported | CI 6326a37, extracted core |
| supply ripple referred to the input, hi (own) | per mV of VDD, worse of 5 Hz and 100 Hz, typical code | 9.0 fA/mV (ff_hot) | 9.1 fA/mV | 12.2 fA/mV (ss_cold) | at most 20 fA/mV | CI 6326a37, extracted core |
| supply ripple referred to the input, lo (own) | as above | 32.3 fA/mV (tt) | 32.3 fA/mV | 33.1 fA/mV (ff_hot) | at most 200 fA/mV | CI 6326a37, extracted core |
| error 20 ms after power-up, hi | against the held channel | 0.000003 mV (tt) | 0.000003 mV | 0.00004 mV (ss_cold) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after power-up, lo | as above | 0.0002 mV (ff_hot) | 0.0006 mV | 0.0006 mV (tt) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after a change to hi | 5 pA | 0.00007 mV (ss_cold) | 0.00011 mV | 0.00011 mV (tt) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after a change to lo | 5 pA | 0.0001 mV (ff_hot) | 0.0006 mV | 0.0012 mV (ss_cold) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after a change to lo from a railed hi range (own) | 100 pA, shunt 1 and 10 GOhm | 0.0013 mV (ff_hot) | 0.0021 mV | 0.0063 mV (ss_cold) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after an overload, hi (own) | 100 pA for 100 ms, 12 cases | 0.0005 mV (ss_cold) | 0.0006 mV | 0.0009 mV (ff_hot) | at most 5 mV | CI 6326a37, extracted core |
| error 20 ms after an overload, lo (own) | 1 nA for 100 ms, 12 cases | 0.0006 mV (tt) | 0.0006 mV | 0.0008 mV (ff_hot) | at most 5 mV | CI 6326a37, extracted core |
| linearity, hi (own) | largest loss at +-100 mV against +-10 mV, settled plateaus | 2.49 % (tt) | 2.49 % | 6.69 % (ss_cold) | at most 10 % | CI 6326a37, extracted core |
| linearity, lo (own) | as above | 2.46 % (tt) | 2.46 % | 6.62 % (ss_cold) | at most 10 % | CI 6326a37, extracted core |
| compression, hi, signed | fundamental at +-100 mV against +-10 mV | -2.36 % (ss_cold) | 0.09 % | 1.27 % (ff_hot) | at most 10 % (stretch) | CI 6326a37, extracted core |
| compression, lo, signed | as above | -2.34 % (ss_cold) | 0.07 % | 1.07 % (ff_hot) | at most 10 % (stretch) | CI 6326a37, extracted core |
| supply current | settled, from a transient | | 21.6 uA | | at most 65 uA at tt | CI 6326a37, extracted core |

The supply rows put a 1 V ac source in series with VDD, so the controls and the column select carry the ripple on their logic high, and divide COL by the same deck's transimpedance from the detector current. The largest paths left are the OTA's tail current, whose bias follows VDD only in part, at 100 Hz, and the column buffer's 32 mV at COL per V of VDD at 5 Hz (design note "Supply ripple reached IN through the OTA input pair's well"). The lo range's noise has no row, because the specification's noise rows are for the hi range.

A negative compression is an expansion. The linearity rows take the larger loss of the two swings, so neither sign can hide. Each settling and recovery error is taken against the operating point of a copy of the channel held in the destination state, so a railed output cannot read as settled. The 12 cases of each overload row are the detector shunts 1, 10 and 100 GOhm, both signs, and a lamp after the pulse of zero or in range (5 pA hi, 100 pA lo).

The next figures come from the design review runs outside CI, each a make target with its committed result file.

| figure | result | run | simulated |
|---|---|---|---|
| Zt(100 Hz) at the typical codes, nine crossings of process, supply, temperature and passives | 0.955 to 1.045 (hi), 0.956 to 1.042 (lo) | `make review-crossings`, doc/review/crossings.txt | extracted core |
| bandwidth at the crossings | 819 to 1586 Hz (hi), 907 to 1315 Hz (lo) | `make review-crossings` | extracted core |
| \|Zt(5 Hz)\| / \|Zt(100 Hz)\| at the crossings | 0.996 to 1.001 (hi), 1.003 to 1.006 (lo) | `make review-crossings` | extracted core |
| loop phase margin at the crossings | 85.8 to 90.5 deg (hi and lo), 86.7 to 89.4 deg (replica servo) | `make review-crossings` | extracted core |
| OTA open-loop gain at the crossings, loaded by the core and the buffer | 82.6 to 84.1 dB | `make review-crossings` | extracted core |
| effective feedback capacitance, core alone | 11.6 to 17.5 fF (hi), 110 to 148 fF (lo) over tt, ss_cold and ff_hot | `make review-r5`, doc/review/fbnet_cf.txt | extracted core |
| network resistance at code 16, core alone | 10.42 to 11.77 GOhm (hi), 1.044 to 1.177 GOhm (lo) over tt, ss_cold and ff_hot | `make review-r5` | extracted core |
| trim DAC step deviation | at most 0.04 % over 32 codes at 0, 27 and 70 C | `make review-r3`, doc/review/trimdac_dc.txt | schematic |
| trim DAC LSB | 20.26 pA (ss_cold), 23.28 pA (tt), 27.71 pA (ff_hot) | `make review-r3` | schematic |
| column buffer gain | 0.829 to 0.852 at the crossings | `make review-crossings` | schematic |
| COL with OUT at 0.80 V | 0.620 to 0.729 V at the crossings, 0.673 V at tt | `make review-crossings` | schematic |
| clamp conduction into IN with OUT 100 mV above or below VCM | at most 39 fA (ff, 70 C) | `make review-crossings` | schematic |
| power-up error at 20 ms, 12 cases (three corners, VCM present or ramping, IN 50 mV above or below VCM) | under 0.0004 mV | `make review-r1`, doc/review/powerup.txt, run on the core and OTA before commit 6326a37 and not rerun | extracted core |
| recovery over 40 samples at ss_cold, 10 GOhm, positive pulse, lamp in range after it | within 0.47 mV (hi) and 0.0046 mV (lo) of the value before the pulse | `make review-recover CASE="shunt=10g,sign=1,after=1"`, doc/review/recover.txt, run on the core and OTA of commit fb457a9 and not rerun | extracted core |
| OUT offset over 40 samples at ss_cold | -11.3 to +8.9 mV (hi), -1.8 to +1.5 mV (lo) | `make review-swing`, doc/review/swing.txt, run on the earlier core of commit 1515b1d | extracted core |

## Channel model

model/aegpyrochannel.va is a continuous-time Verilog-A model of the channel with the ports of the `channel` subcircuit (the analog channel behind chanctl), compiled by OpenVAF (`make model`) and loaded by ngspice as OSDI. It carries the channel's structure, one equation a block:

| block | model | fitted parameters |
|---|---|---|
| trim DAC | Idac = IREF x dac_gain x (dac_base + code), four times that with BOOST | dac_base |
| element | I = I0 tanh(V / 2 Ut), I0 = kel (1 + kel_tc (T - tfit)) x Idac x units / 30, six in series, a capacitance across each and one from each joint to the substrate | kel, kel_tc, and cel and cj of each range, each with a value for either sign of its voltage and a linear drift |
| leakage at IN | ileak_base + ileak exp(ileak_tc (T - tfit)) out of IN, for the selected range | ileak_base, ileak, ileak_tc of each range |
| range switch | a conductance between the chain's end and IN, closed by SEL_HI or SEL_LO | |
| OTA | a0 with poles fp1 and fp2, input offset, input capacitance, soft limit to its output swing | a0, a0_tc, fp1, fp1_tc, fp2, vos, vos_tc, cin |
| clamp | an exponential onset in each direction, at 1 nA, and a capacitance from OUT to IN for either sign of OUT - IN | von_down, n_down, von_up, n_up, cclamp_minus, cclamp_plus and their drifts |
| column buffer | COL = gbuf x OUT + vbuf through the column switch | gbuf, vbuf |

Each capacitance that takes two values is a charge of the voltage that its devices see (the element's own voltage, the joint's against IN, OUT - IN for the clamp), whose derivative steps from the minus to the plus value over vsign (5 uV). The kit's transistors split their channel charge 40/60 between drain and source, so a device at zero drain-source voltage, as both halves of every element and both clamp devices are, steps in capacitance where that voltage changes sign. The channel's OUT - IN is a few millivolts, set by the OTA's offset through the detector shunt against the leakage at IN, and its sign changes with temperature and shunt. The model makes its own OUT - IN from the same terms, so the step lands where the transistors put it (design note "The model's capacitances step with the sign of out - in, not with temperature").

The model bench (`signoff sim signoff/aegpyrochannel.toml model --corner C`, in CI at every corner) simulates the blocks at the corner: the extracted core with each network selected alone at the typical code and 8 codes above it, the networks and the clamp held 3 mV either side of IN at the corner's temperature and at the two others of 0, 27 and 70 C, the OTA in open loop and with its output held, the column buffer into 2 pF and the clamp's conduction. It fits the parameters from those runs (aegpyro.model), runs the model, and compares it with the whole channel on transistors, with the extracted core, at 100 Hz in both ranges. At tt the fit gives dac_base 24.04 (the DAC's base leg is 24 LSB), kel 1.021 (hi) and 1.021 (lo), cel 124.4 and 125.2 fF and cj 11.3 and 10.8 fF (hi, minus and plus), a0 14,990, fp1 615 Hz and gbuf 0.844. The OTA with the core's load has more phase at its unity-gain frequency than one pole gives, from its compensation zero, so the fit places no second pole (fp2 at 1 THz). benches/model_tt.sp holds the tt card for plain ngspice runs of the model (written by `python3 -m aegpyro.modelbench --card`).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model_hi, \|Zt model / Zt transistors - 1\| at 100 Hz | 0.03 % | 0.01 % | 0.50 % | at most 5 % |
| model_lo | 0.02 % | 0.02 % | 0.02 % | at most 5 % |
| gain at 5 Hz in the two-second record, hi | 0.999 | 1.049 | 0.948 | |
| gain at 5 Hz in the two-second record, lo | 1.000 | 1.050 | 0.961 | |
| settling after the change to lo in the record | 16.2 ms | 16.4 ms | 16.1 ms | |

These come from the model bench in the CI run of commit 6326a37, where the model is compared with the channel on the extracted core.

Over temperature, `make review-model-temperature` compares the tt card with the transistors at 0, 27, 50, 60 and 70 C, at 100 Hz and 1 kHz, in both ranges, at codes 5, 13 (typical) and 28, with the detector shunt at 1 GOhm and at 10 GOhm (doc/review/model_temperature.txt, run on the design of commit 6326a37, extracted core). 119 of its 120 points are within 2 %. The one that misses is -2.25 % at 60 C, 1 kHz, lo, code 5, with 1 GOhm, where the lo range's OUT - IN changes sign and the model can sit one step from the transistors.

The record is two seconds of a 5 Hz chopped lamp on the model, with the detector model connected and chanctl's RTL driving the model through d_cosim: reset and the settle state, one second in hi at +-2.5 pA, then a change to lo as the lamp rises to +-25 pA. Its settling figure is the time after the RANGE edge from which COL repeats itself one chop period later to within 1 % of the lo output's peak-to-peak swing. It includes the 512-clock boost window (15.6 ms). The record takes about 17 s of ngspice time, so it runs inside the model bench at every corner.

![two-second record on the model](record_tt.png)

*Two-second chopped-lamp record on the model fitted at tt, with chanctl's RTL, model bench at tt (`make datasheet` on the design of commit 6326a37).*

![transimpedance against temperature](temperature_tt.png)

*Transimpedance at 100 Hz against temperature at the typical codes 13 and 13, from the model fitted at tt (benches/model_sweep.sp, `make datasheet` on the design of commit 6326a37), with IREF proportional to absolute temperature as in the benches. The hi range moves 1.1 % from 0 to 70 C and the lo range 0.7 %.*

A bias slip feeds the model's fit and moves the model with the channel. With one of the nine units of the bias block's trim stack missing (tests/faults/ibias_trim_stack_short.patch), the model's Zt at 100 Hz at tt falls from 0.998 to 0.888 of nominal and the record's hi gain from 0.999 to 0.889, while the model still matches the transistors within 0.03 % (model bench at tt on a patched copy of commit 6326a37). The chop bench reads 0.879, which fails chop_typical_hi, so the fault is caught in CI (CI run of commit 6326a37).

## Controller

chanctl is checked by the logic bench (`signoff sim signoff/aegpyrochannel.toml logic`, in CI). It runs the RTL through d_cosim against the channel model in ngspice for 103 ms of range changes, resets and trim pairs, then two seeded random sweeps of about 110,000 clocks each in Icarus with a checker written from the timing below, and a reset test in Icarus that counts every output bit that is X or Z after reset, with the data inputs unknown and the clock stopped or running. The checks are the settle state, make-before-break with its two-clock overlap and never both selects low, the code of each range and of the overlap, the boost windows, the synchroniser's delay, and COL within 0.45 to 0.9 V with the expected step between the ranges. It gives 0 failures and 0 unknown outputs in the CI run of commit 6326a37. With the overlap dropped from a change to hi (tests/faults/chanctl_overlap_dropped.patch) it counts 309 failures, which fails logic_bench in CI. On the RTL before the fix in design note "The overlap after the settle state was one clock" it counted 73.

flow/run takes chanctl through the kit's stock OpenROAD flow on sky130hd (`make flow`, in CI) and times the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, each alone with its own extraction and a 5 % derate. The kit has no views at 1.62 or 1.98 V, so these are the nearest. It has 108 cells on a 52 x 52 um die. The figures below are from the CI run of commit 6326a37.

| figure | result | limit |
|---|---|---|
| route violations (detailed-route DRC and antenna nets) | 0 | 0 |
| worst setup slack, slow and fast | 18,309 ns | at least 0 |
| worst hold slack, slow and fast | 0.21 ns (fast) | at least 0 |

## Curves

The curves of the channel below are drawn by `python3 -m aegpyro.plots` (`make datasheet`) from tt runs of the nominal die made with `signoff sim signoff/aegpyrochannel.toml BENCH --corner tt --samples 0 --out build/datasheet/BENCH` on the design of commit 6326a37, the recover bench with `--at shunt=10g --at sign=1 --at after=1` added. Their figures equal those of the CI run of commit 6326a37 at tt (zt_hi_ratio 0.99845, bw_hi_hz 1124.5, zt_lo_ratio 0.99381, bw_lo_hz 1123.4, in_rms_fa 158.45, gain_hi 0.98627, gain_lo 0.98693, err_to_hi_mv 0.00011, err_to_lo_mv 0.00060).

![transimpedance against frequency](zt_tt.png)

*Transimpedance over nominal in both ranges at the typical codes 13 and 13, ac bench at tt, extracted core.*

The hi range peaks 0.6 % near 220 Hz at tt (2.8 % near 450 Hz at ff_hot), from the substrate capacitance left on the chain's joints and wells, and |Zt(5 Hz)| / |Zt(100 Hz)| is 0.998 (design note "The drawn hi network peaked 21 % near 400 Hz").

![input-referred noise](noise_tt.png)

*Input-referred current noise of the hi range at the typical code, noise bench at tt, extracted core, 158.4 fA rms from 1 Hz to 1 kHz.*

ngspice's .noise gives this spectrum for the held channel, with static controls through the kit buffers in place of chanctl. That is the channel as it is read, because the clocked parts are static then and the clock can be stopped. With the clock running it would be an estimate, since ngspice has no periodic noise analysis. The 1 GOhm detector shunt gives 4.07 fA/rtHz of it on its own, and the rise towards 1 kHz is the OTA's voltage noise across the input capacitance. The two OTA input devices add 36 to 40 fA rms of 1/f each at tt and ff_hot, the OTA's bias sink and the bias block's reference diode about 20 fA each through the tail current, the two lvt loads 15 to 17 fA, and every other device under 12 fA (`make review-r7`, doc/review/flicker.txt, extracted core). The lo range gives 189.7 fA rms at tt (noise bench, no row).

![chopped detector current](chop_tt.png)

*Detector current and COL through the whole channel, a 5 Hz chop of +-2.5 pA in hi, then +-25 pA in lo after chanctl changes the range at 430 ms, chop bench at tt, extracted core, gain 0.986 (hi) and 0.987 (lo).*

![range change](range_tt.png)

*COL through a change from lo to hi at 20 ms and back to lo at 45 ms with 5 pA of detector current, against the held channels, range bench at tt, extracted core.*

The record starts with the reset and the settle state, which ends near 8 ms. After the change to hi, COL is within 5 mV of the held hi channel 0.56 ms after the RANGE edge and within 1 mV after 1.1 ms. After the change to lo it stays about 4 mV off while the boost window lasts, because the boosted lo network has about a quarter of its resistance. The end of the boost window, 15.7 ms after the edge, kicks COL by about 36 mV, and COL is within 5 mV 16.2 ms after the edge and within 0.1 mV after 16.7 ms. These times come from the same run, read with aegpyro.plots.settled_after.

![overload recovery](recover_tt.png)

*COL through 100 ms of ten times full scale (100 pA hi, 1 nA lo) with a 10 GOhm shunt and the lamp in range before and after it (5 pA hi, 100 pA lo), recover bench at tt, extracted core.*

In the recover bench the hi channel runs through chanctl, and the lo channel is held in its range by static controls through the same kit buffers, because one run can co-simulate only one chanctl. In this run both ranges are within 5 mV of the held channel 1.2 ms (hi) and 1.7 ms (lo) after the pulse ends, and 20 ms after it the error is 0.0006 mV (hi) and 0.0004 mV (lo).

![feedback core layout](fbcore_layout.png)

*The feedback core as drawn, 224.3 x 229.4 um, 51,459 um2 (fbcore.area_um2 of `signoff run signoff/fbcore.toml`, CI run of commit 6326a37, drawn layout).*

Each network is a bank of six columns in chain order from OUT (left) to the range switch, with the lo bank on top and the hi bank at the right. The trim DAC's unit array is at the bottom left and the replica beside it. A vss shield closes each end of a bank, and OUT reaches only the first element of each bank. Each element's well track runs between two tracks of its own gate net, which the element's follower drives at 0.985 of the well's swing, so the track's coupling does not load the chain. The core has no DRC violation in the kit's KLayout deck or in Magic, and LVS matches (142 devices, 41 ports). Its own row, the hi network's Zt at 100 Hz at the typical code on the core alone, is 1.13 to 1.27 of 10 GOhm over the corners (limit 0.6 to 1.6, CI run of commit 6326a37).

## Reset and range timing

chanctl holds no state that needs the clock outside these sequences. The code of the selected range follows TRIM_HI or TRIM_LO combinationally, so it follows the pins with the clock stopped. The times below are at 32.768 kHz (a period of 30.52 us). They were read from rtl/chanctl.sv and are the expectations of the logic bench (see Controller).

| event | chanctl | clocks | time |
|---|---|---|---|
| RST_N low | lo switch closed, hi switch open, boost on, code from TRIM_LO, all at once and asynchronously | none | at once |
| settle state after RST_N rises | lo network boosted until the 256th rising edge after release, then the range that RANGE selects | 256 | 7.78 to 7.81 ms after release |
| RANGE synchroniser | two flip-flops, and the state register after them | switch moves on the third rising edge after RANGE changes | 61 to 92 us |
| overlap on a range change, also when the settle state ends with RANGE high | both switches closed, code of the new range | 2 | 61 us |
| boost after a change to lo | boost on from the closing of the lo switch | 512 | 15.625 ms |
| RANGE change during an overlap or a boost window | taken when the overlap or window ends | | |

The settle state was planned because the power-up can leave about 0.1 V of error on the 24 pF at IN, which the hi chain alone, at its saturation current, clears only in 45 ms or more, where the lo network boosted four times takes about 3 ms. Since the clamp was added, IN comes within 1 mV of its operating point 0.078 to 0.114 ms after the supply ramp in every power-up review case, because the clamp pulls IN towards OUT while VDD is low (`make review-r1`, extracted core). The longer boost after a change to lo clears IN after a hi range railed by the lamp (see below).

| after | output within 5 mV | from run |
|---|---|---|
| power-up | by 20 ms after the supply ramp starts, with RST_N released 1 ms after it. The settle state ends 8.8 ms after the ramp starts. | powerup bench, CI run of 6326a37 (at most 0.0006 mV at 20 ms) |
| change to hi | 0.56 ms after the RANGE edge, and at every corner by 20 ms (settling row) | range bench at tt on the design of commit 6326a37 (see Curves), 5 pA, extracted core, and the CI row |
| change to lo | 16.2 ms after the RANGE edge, after the 512-clock boost window, and at every corner by 20 ms (settling row) | range bench at tt on the design of commit 6326a37 (see Curves), 5 pA, extracted core, and the CI row |

Note that while boost is on, COL reads the lo range at about a quarter of its transimpedance, so no reading is valid in the settle state or in the boost window. CLK must run until the window has ended, because a stopped clock leaves the lo network boosted.

## Overload

The chain of a network carries at most its saturation current, 12 to 20 pA in the hi range over the corners and ten times that in lo. Beyond it the loop would open, OUT would rail, and IN would integrate the excess current on the 20 pF detector, which could then discharge only through the saturated chain or the shunt (20 ms to 2 s). The clamp keeps the loop closed instead, so IN holds VCM through the overload and only OUT moves (design note "A lamp overload left the output railed").

| device | drain | gate | source | W/L (um) | conducts |
|---|---|---|---|---|---|
| down | IN | VCM | OUT | 0.42/16 | OUT about 0.45 V below VCM |
| up | OUT | OUT | IN | 0.42/4 | OUT about 0.5 V above VCM |

Both are nfet_01v8 devices in the substrate, so every junction on IN is n+ to VSS. Those junctions leak a fixed current (143 fA at ff_hot, 1.4 mV at OUT in the hi range) and no conductance to OUT. With OUT 100 mV above or below VCM the clamp conducts at most 39 fA into IN over the crossings. At 1 nA the down device holds OUT 0.47 to 0.56 V below VCM and the up device 0.50 to 0.63 V above it (`make review-crossings`, clamp schematic).

- During the overload COL sits at the clamp level, 0.309 V (hi, 100 pA) and 0.245 V (lo, 1 nA) in the recover run at tt above. A reading there shows only that the range is overloaded.
- 20 ms after 100 ms of ten times full scale, both ranges are within 0.0009 mV of the held channel in all 36 cases at tt, ss_cold and ff_hot (recover rows, CI run of 6326a37). No range change is needed.
- Over 40 mismatch samples at ss_cold (10 GOhm, positive pulse, lamp in range after it), every sample is within 0.47 mV (hi) and 0.0046 mV (lo) of its value before the pulse.
- The lo range with 400 pA, then 100 pA, and a 10 GOhm shunt at ss_cold, the case that latched before the clamp, is 0.00056 mV from its held channel 20 ms after the pulse (`signoff sim signoff/aegpyrochannel.toml recover --corner ss_cold --at pulse=40p --at shunt=10g --at after=1 --at sign=1`, extracted core).
- While the clamp carries an overload in the hi range, the loop has little phase margin, least with the current flowing into IN (the down device conducting), where the margin shrinks as the current grows, and OUT rings after each change of the current. No bench of the project measures the loop while the clamp conducts. No reading is valid during the overload, and the recover rows judge what follows.

A strong lamp can rail the hi range, after which the system changes to lo. The overload bench holds the hi range under 100 pA for 100 ms and then changes to lo with the lamp still on. The clamp keeps IN at VCM while hi is railed, and chanctl holds boost for 512 clocks after the lo switch closes, so the lo chain clears what is left at IN within the window. 20 ms after the change the output is within 0.0063 mV of the held lo channel at every corner with shunts of 1 and 10 GOhm (range_overload_to_lo, CI run of 6326a37).

## Production trim

Each die is trimmed once, at 1.8 V and 27 C, in each range. The trim bench in CI does the same on the simulated die, and the procedure below follows it.

1. Power the channel with the system's own IREF source, or one calibrated to it, because the element resistance scales with the DAC current and so inversely with IREF. Release RST_N and run CLK through the settle state and each range change.
2. Keep the detector between IN and VCM, or a 20 pF capacitor of known value in its place. The trim bench has the detector model (20 pF, 1 GOhm) in place. The Zt at 100 Hz depends on the input capacitance and the shunt only through the loop gain, so either fixture gives the bench's figure within the loop's own error.
3. Apply a known 100 Hz sine current into IN. A sine voltage referred to VCM drives IN through an injection capacitor of known value (for example 1 pF, whose impedance at 100 Hz is 1.59 GOhm), so I = 2 pi f C V, and IN, held at VCM by the loop, moves by microvolts. We use 5 pA amplitude in hi (7.96 mV across 1 pF) and 50 pA in lo (79.6 mV), half of full scale. At code 0, where Zt is highest, this keeps COL within the 100 mV of full scale for every die of the CI run. The die with the highest Zt (+10.5 % at code 16) has about 40/24 of that at code 0, where the DAC carries 24 LSB instead of 40, so 5 pA gives about 92 mV. The fundamental's compression at +-100 mV is 0.09 % (hi) and 0.07 % (lo) at tt (CI run of 6326a37, extracted core), so the large signal reads the small-signal Zt that the bench trims.
4. Measure COL with COL_SEL high and a load near 2 pF, through a buffer of high input impedance. Take the amplitude of the 100 Hz fundamental over ten whole periods (a sine fit at the known frequency, or one DFT bin), which also rejects the DC level of COL. Zt is that amplitude over the current's amplitude, from IN to COL, so the column buffer's gain is inside the trim.
5. Search the code as aegpyro.trim.search does, for each range in turn with TRIM_HI or TRIM_LO driven by the tester. It measures codes 0 and 31 first and takes the direction from them (Zt falls as the code rises). If nominal lies beyond either end, that end code is chosen. Otherwise it bisects the crossing of nominal between 0 and 31 in four or five measurements, keeping one code on each side of nominal, and takes the closer of the last two. It then measures each neighbour of the chosen code that it has not yet measured, moves to one that is closer and repeats. A die whose Zt is monotonic in the code needs at most 8 measurements a range. The die is rejected when the two end codes read the same, when the measured values are not monotonic in the code, or when the chosen code is 0 or 31 (the trim span is exhausted).
6. Store the two codes in the system's non-volatile store. chanctl holds no trim data. In use, the store drives TRIM_HI[4:0] and TRIM_LO[4:0] with static levels, and chanctl applies the code of the selected range.

The nominal die trims to codes 13 and 13 (`python3 -m aegpyro.trimbench --typical`, extracted core), which leaves 13 codes below it and 18 above for the hi range's slow tail. In the CI run of 6326a37 the 40 samples at tt trim to codes 7 to 22 (hi) and 7 to 20 (lo), none at an end of the span. Before trim, at code 16, their error spans -23.3 % to +15.6 % (hi, sigma 9.9 %) and -23.6 % to +10.1 % (lo, sigma 8.5 %). After trim at 27 C the worst error at 0, 27 and 70 C is 4.60 % (hi) and 2.89 % (lo), against the specification's 10 %. The bench drives an exact current, so the error of the production source (injection capacitor and drive amplitude) and of the reading of COL adds to these, and must stay within the 5.40 points (hi) and 7.11 points (lo) left to the limit.

### Test time

We estimate the trim time from the search and the following assumptions.

- At most 8 measurements a range, 16 a die.
- After each code change we wait 2 ms before measuring. Both ranges have about 1.12 kHz of bandwidth at tt, a time constant of 0.14 ms, so 2 ms is more than fourteen time constants. Even the first jump, from code 0 to 31, which changes Zt by more than half, has then settled to about 0.01 % of Zt. A code change only steers DAC legs that stay on, so the DAC's mirror line does not move.
- Each measurement holds ten periods of 100 Hz, 100 ms. The hi range's input noise at 100 Hz is 4.35 fA/rtHz (noise bench at tt, extracted core), which gives an amplitude error of 4.35 fA/rtHz over the square root of 0.1 s, 13.7 fA rms, or 0.27 % of 5 pA. That is small against the code step of up to 4 %. The lo range has ten times the signal and 189.7 fA rms of noise from 1 Hz to 1 kHz against the hi range's 158.4 fA (noise bench at tt), so its error is about a tenth of the hi range's.
- The channel needs 20 ms after power-up before the first measurement in hi, and 20 ms after the change to lo before the first measurement there, as the settling rows require.

That is 20 ms + 8 x 102 ms + 20 ms + 8 x 102 ms, about 1.67 s a die. A check of each stored code after the write adds one measurement a range, about 0.2 s. The write time of the system's store is not included.

## Known limits and open items

- The CI run of commit 6326a37 took 18.1 minutes on 8 cores, within the aim of 30.
- The model against the transistors over temperature misses its 2 % aim at one point of 120: -2.25 % at 60 C, 1 kHz, lo, code 5, with the 1 GOhm shunt (doc/review/model_temperature.txt). The model rows at 100 Hz are met with wide margin.
- The bandwidth of every block made of the kit's transistors depends on the sign of a millivolt offset, because the kit steps the capacitance of a device at zero drain-source voltage where that voltage changes sign (clamp and element halves). The mismatch rows take both signs as the samples give them.
- The recover rows run every die at the typical codes. In a 40-sample run at ss_cold on the earlier core of commit 1515b1d, one die whose lo chain was about 37 % slow at its untrimmed code was still 55.5 mV off 20 ms after the pulse and reached 5 mV after about 27 ms. At the code that trims it, it was within 0.0018 mV. The rerun on this core has no such miss, but it draws other dies, so it does not show that such a die now recovers untrimmed. The miss stays listed (design review, row F1).
- The trim review run (`make review-r4`, doc/review/trim.txt) and the swing review run (`make review-swing`, doc/review/swing.txt) hold results of the earlier core of commit 1515b1d and were not rerun on this core. The trim figures above come from the CI run instead.
- The clock review run (`make review-r6`) dates from commit 531d423 (four elements, schematic) and was not rerun. With the clock free, the chop bench did not finish within its 20 minutes. Every bench therefore holds the clock outside reset and range changes, and a clock running while the channel is read has not been simulated.
- At ss_cold the clamp's up device carries 1 nA only with OUT at 1.43 V, where the OTA's gain has fallen 10 dB. The recover rows with an upward pulse are met there, with thin margin.
- The OTA alone, loaded by the core and the buffer and closed at unity gain, has 7.5 to 97.4 deg of margin over the crossings, least at ff 70 C with the passives high. The channel never uses it so: its feedback fraction is at most Cf / Ctot, and its loop has 85.8 deg or more at every crossing.
- The OTA and column buffer miss four first-cut budget figures of the plan, none a row: white noise 19.9 to 21.7 nV/rtHz (budget 20), GBW 7.6 MHz at ss_cold (budget 8 to 12 MHz), 12 uA plus a 1 uA bias leg (budget a tail of about 5 uA), and a buffer gain of 0.84 (budget about 0.87).
- The clamp's own share of the change in hi bandwidth since the first cut was not run apart from the resized feedback capacitors.
- Asserting RST_N moves both range switches at once, without the overlap of a range change, because the reset is asynchronous. The powerup bench asserts RST_N as VDD falls and meets its rows at every corner. The logic bench's ngspice sequence never resets from the hi range alone; the Icarus sweeps do.
- chanctl has no reset synchroniser. On the first clock after RST_N rises only the count's lowest bit and the range synchroniser can change, so a release close to a clock edge costs the settle state at most one clock. The flow times RST_N as an input synchronous to CLK.
- The flow's corners are 1.60 and 1.95 V, the kit's nearest views to the specification's 1.62 and 1.98 V.
- Only the hi range has a noise row and a noise run.
