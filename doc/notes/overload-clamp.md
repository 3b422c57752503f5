# A lamp overload left the output railed

Cause: a chain of elements carries at most its saturation current (12 to 20 pA in the hi range over the corners with IN held at VCM, ten times that in lo). A lamp pulse of ten times full scale (hi 100 pA, lo 1 nA) therefore opened the loop. OUT railed, IN integrated the excess current on the 20 pF detector, and the charge could leave only through the saturated chain or the detector shunt (Rsh Cd = 0.02 to 2 s). In the first cut COL was still 558 to 604 mV from its final value 100 ms after such a pulse in the hi range with a 10 GOhm shunt, and the lo range stayed railed with an in-range lamp of 100 pA after the pulse.

Fix: a clamp between OUT and IN keeps the loop closed through the overload, so IN holds VCM and only OUT moves. It is two nfet_01v8 devices in the substrate:

| device | drain | gate | source | W/L (um) | conducts |
|---|---|---|---|---|---|
| down | in | vcm | out | 0.42/16 | OUT about 0.45 V below VCM |
| up | out | out | in | 0.42/4 | OUT about 0.5 V above VCM |

Every junction on IN is n+ to the substrate, so it leaks a fixed current to vss (143 fA at ff_hot, 1.4 mV at OUT in the hi range) and no conductance to OUT. A PMOS clamp with its well on OUT was tried first and rejected: the p+ drain on IN in a well at OUT has a zero-bias conductance of about 2 pS at ff_hot, 2 % of the hi feedback conductance. The down device takes its gate from VCM, so its gate capacitance loads the reference and not IN.

Result (CI run of commit fb457a9, extracted core): recover_hi and recover_lo are within 0.0009 mV of the held copy 20 ms after the pulse in all 36 cases at tt, ss_cold and ff_hot. The clamp leaks 39 fA at most at +-100 mV over every crossing (doc/review/crossings.txt), 0.4 % of the hi full scale. Against the first cut (schematic, commit b448b69) at tt / ss_cold / ff_hot: noise_hi 165.5 / 159.5 / 175.0 became 166.9 / 160.9 / 176.4 fA rms; the signed compression_hi -3.6 / -7.9 / -0.9 % became 0.05 / -2.55 / 1.32 %, with six elements instead of four; bw_hi 1030 / 840 / 1214 Hz became 668 / 525 / 933 Hz, mostly from the feedback capacitors resized on the extracted core (doc/notes/hi-peaking.md); the clamp's own share of that change was not run apart.
