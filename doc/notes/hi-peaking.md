# The drawn hi network peaked 21 % near 400 Hz

Cause: every joint of a feedback chain carries a capacitance to the substrate, mostly the MIM bottom plates on it. A shunt C at a fraction x of the way along a chain of resistance R takes a current that the chain must carry from OUT, so to first order it subtracts C x (1 - x) from the feedback capacitance, and to second order it lowers the real part of the chain's admittance. Where the bridging capacitance left over is small against about a fifth of the total shunt, the magnitude of the transimpedance rises with frequency before it falls. With two MIM units across each half, the hi chain's joints held 25 fF each and its wells 12 fF (Magic extraction of commit 1515b1d), about 200 fF in all on 10 GOhm, against some 45 fF of bridging capacitance. The extracted hi transimpedance at tt was 0.944 of 10 GOhm at 5 Hz, 0.989 at 100 Hz and 1.11 at 500 Hz, so the trim at 100 Hz left the gain at the 5 Hz chop frequency at 0.937 (chop bench, tt, typical code 15), below the specification's 0.95. The schematic had no bottom-plate load and did not show it; the MIM units had been sized for bandwidth on the peaked response.

Scaling the extracted capacitances to the substrate showed where the peaking came from: with the joints' share halved the hi range was flat to 0.8 %, and with the wells' share halved it still peaked 12 %.

Fix: the four MIM units of an element span the whole element (bottom plates on joint a, top plates on joint b) instead of two units across each half. Across the halves the same capacitance took four times the area, so each joint now carries a quarter of the bottom-plate area, and the wells carry no plate at all. The units are 5 x 5 um (hi) and 12 x 12.5 um (lo), the core shrank from 71,230 to 53,859 um2 (signoff run of signoff/fbcore.toml), and the typical codes moved to 13 and 13. On the extracted core at tt the hi range is 0.995 at 5 Hz, 1.008 at 100 Hz and peaks 2.1 % at 200 Hz (4.9 % at ff_hot, 0.7 % at ss_cold); the chop gain is 0.987 in both ranges (ac and chop benches, tt). Larger units flatten it further but bring bw_hi at ss_cold below the specification's 500 Hz: 5 x 5 um gives 525 Hz there.

## Shunt taken off the chain, bandwidth raised over mismatch

Cause: the fix above left the hi range's bandwidth-transimpedance product nearly fixed, so every die of high Zt was slow. Over 40 mismatch samples at ss_cold with the typical codes held, bw_hi spanned 428 to 734 Hz and bw_lo 553 to 833 Hz (ac bench, the rows' own seeds, extracted core), and other draws put up to half of the dies below the specification's 500 Hz. The units could not simply shrink, because the shunt to the substrate on the chain stayed where it was while the bridging capacitance fell, and the peaking of the first drawing would return.

We measured the shunt on the extraction and took most of it away before shrinking the units.

- The well tracks held most of a well's 10.8 fF to vss, running some 130 um through the feedback channel between vss shields. Each now runs between two tracks of its own element's gate net. The follower drives that net at 0.985 of the well's swing from 100 Hz to 100 kHz and at 0.97 at 1 MHz (plain ngspice ac run on the extracted core, tt), so the coupling is bootstrapped and the well keeps about 5 fF to vss.
- The vss shields between the bank's columns put about 7 fF on every joint, beside the joints' risers and metal4 straps. Without them, chain nodes that are not neighbours still couple by less than 0.02 fF, so only the two end shields remain. The far row of dummy units goes to vss through a metal4 rail along the bank's far edge, and the range switch's body through the last shield, so no vss track runs along the joints' tracks.
- With the shunt lower, the MIM units went from 5 x 5 um to 3.6 x 3.6 um (hi) and from 12 x 12.5 um to 10.5 x 10.5 um (lo), which also shrinks the bottom plates on the joints.

The table gives each network on the extracted core before (commit c4c67c3) and after. Capacitances are Magic's extraction, with the MIM units at the kit's typical 2 fF/um2. The bridge is the MIM units plus the wiring between an element's two joints. The shunt sum weighs every inner joint and well to vss by x (1 - x), with x its place along the chain from OUT, and the ratio is that sum over the series bridge of the six elements. The effective Cf is the design review's fbnet_cf run at 100 kHz and code 16 (python3 -m aegpyro.review fbnet_cf). The peak of |Zt| is against |Zt(1 Hz)|, and it and flat_hi come from the ac bench (signoff sim, nominal die, typical codes 13 and 13 in both states).

| Hi network | Before | After |
|---|---|---|
| bridge per element (MIM + wiring) | 213 fF (200 + 13.4) | 113 fF (104 + 9.2) |
| shunt per inner joint | 12.1 to 13.1 fF | 4.8 to 7.1 fF |
| shunt per well | 10.3 to 11.4 fF | 4.1 to 6.0 fF |
| shunt sum, x (1 - x) weighted | 23.2 fF | 10.3 fF |
| series bridge of the chain | 35.6 fF | 18.8 fF |
| ratio | 0.65 | 0.55 |
| effective Cf, tt / ss_cold / ff_hot | 26.0 / 31.2 / 21.3 fF | 14.4 / 17.5 / 11.6 fF |
| peak of \|Zt\|, tt | 2.1 % at 178 Hz | 0.6 % at 224 Hz |
| peak of \|Zt\|, ss_cold | 0.7 % at 112 Hz | 0.03 % at 89 Hz |
| peak of \|Zt\|, ff_hot | 4.9 % at 251 Hz | 2.8 % at 447 Hz |
| flat_hi, tt / ss_cold / ff_hot | 0.987 / 0.993 / 0.984 | 0.998 / 1.000 / 0.997 |

| Lo network | Before | After |
|---|---|---|
| bridge per element (MIM + wiring) | 1264 fF (1200 + 63.5) | 931 fF (882 + 48.7) |
| shunt per inner joint | 27.8 to 32.1 fF | 20.4 to 25.0 fF |
| shunt per well | 16.5 to 19.9 fF | 15.7 to 16.4 fF |
| shunt sum, x (1 - x) weighted | 47.4 fF | 37.2 fF |
| series bridge of the chain | 211 fF | 155 fF |
| ratio | 0.23 | 0.24 |
| effective Cf, tt / ss_cold / ff_hot | 176 / 202 / 151 fF | 128 / 148 / 110 fF |
| peak of \|Zt\| | none at any corner | none at any corner |
| flat_lo, tt / ss_cold / ff_hot | 1.007 / 1.011 / 1.005 | 1.004 / 1.006 / 1.003 |

The ratio of the hi network fell less than its peaking did. A well sits in the middle of an element, behind the element's own resistance, so its share of the shunt peaks the response more than a joint's of the same weight. With the guard alone and the old 5 x 5 um units, the peak at tt fell from 2.1 % to 0.06 % (plain ngspice sweep of the network alone, extracted core). The lo wells keep 16 fF each, mostly the 78 um2 n-well itself, whose capacitance to the substrate the guard cannot take, but against the lo network's bridge that weighs little.

Results on the extracted core, with the OTA of commit c4c67c3 (signoff sim, 40 samples where given, the rows' own seeds):

| Run | Before | After |
|---|---|---|
| ac ss_cold, 40 samples: bw_hi | 428 to 734 Hz | 666 to 1115 Hz |
| ac ss_cold, 40 samples: bw_lo | 553 to 833 Hz | 693 to 1107 Hz |
| ac ss_cold, 40 samples: flat_hi, flat_lo | 0.991 to 1.010, 1.007 to 1.017 | 0.999 to 1.008, 1.004 to 1.011 |
| ac ff_hot, 40 samples: bw_hi | 744 to 1236 Hz | 1083 to 2035 Hz |
| ac ff_hot, 40 samples: bw_lo | 818 to 1180 Hz | 1042 to 1601 Hz |
| ac ff_hot, 40 samples: flat_hi, flat_lo | 0.979 to 0.991, 1.003 to 1.007 | 0.995 to 1.000, 1.002 to 1.004 |
| ac nominal, bw_hi tt / ss_cold / ff_hot | 668 / 525 / 933 Hz | 1139 / 898 / 1673 Hz |
| ac nominal, bw_lo tt / ss_cold / ff_hot | 815 / 674 / 957 Hz | 1123 / 920 / 1310 Hz |
| loop, pm_hi tt / ss_cold / ff_hot | 94.5 / 94.2 / 94.5 deg | 88.5 / 89.0 / 86.0 deg |
| loop, pm_lo tt / ss_cold / ff_hot | 90.6 / 89.1 / 90.0 deg | 90.3 / 89.5 / 89.5 deg |
| chop tt, gain_hi and gain_lo | 0.987, 0.987 | 0.987, 0.987 |
| core area (signoff run of signoff/fbcore.toml) | 53,859 um2 | 51,459 um2 |

The mismatch draw follows the extracted netlist, so the same seeds give other dies after every change to the core. Two fresh draws of 40 at ss_cold (seeds 7 and 1234) gave bw_hi of at least 650 Hz and bw_lo of at least 666 Hz, and one at ff_hot (seed 7) at most 1929 Hz (hi) and 1642 Hz (lo). The product of bandwidth and Zt rose by about 70 % in the hi range and 37 % in the lo range, more than the 40 % that the slowest die of the earlier draws needed, because the highest Zt at ss_cold reached 1.33 to 1.46 of nominal in the draws we ran while sizing the units. The hi range still peaks 2.8 % at ff_hot, above the trim frequency, where it does not reach flat_hi.
