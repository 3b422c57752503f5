# The drawn hi network peaked 21 % near 400 Hz

Cause: every joint of a feedback chain carries a capacitance to the substrate, mostly the MIM bottom plates on it. A shunt C at a fraction x of the way along a chain of resistance R takes a current that the chain must carry from OUT, so to first order it subtracts C x (1 - x) from the feedback capacitance, and to second order it lowers the real part of the chain's admittance. Where the bridging capacitance left over is small against about a fifth of the total shunt, the magnitude of the transimpedance rises with frequency before it falls. With two MIM units across each half, the hi chain's joints held 25 fF each and its wells 12 fF (Magic extraction of commit 1515b1d), about 200 fF in all on 10 GOhm, against some 45 fF of bridging capacitance. The extracted hi transimpedance at tt was 0.944 of 10 GOhm at 5 Hz, 0.989 at 100 Hz and 1.11 at 500 Hz, so the trim at 100 Hz left the gain at the 5 Hz chop frequency at 0.937 (chop bench, tt, typical code 15), below the specification's 0.95. The schematic had no bottom-plate load and did not show it; the MIM units had been sized for bandwidth on the peaked response.

Scaling the extracted capacitances to the substrate showed where the peaking came from: with the joints' share halved the hi range was flat to 0.8 %, and with the wells' share halved it still peaked 12 %.

Fix: the four MIM units of an element span the whole element (bottom plates on joint a, top plates on joint b) instead of two units across each half. Across the halves the same capacitance took four times the area, so each joint now carries a quarter of the bottom-plate area, and the wells carry no plate at all. The units are 5 x 5 um (hi) and 12 x 12.5 um (lo), the core shrank from 71,230 to 53,859 um2 (signoff run of signoff/fbcore.toml), and the typical codes moved to 13 and 13. On the extracted core at tt the hi range is 0.995 at 5 Hz, 1.008 at 100 Hz and peaks 2.1 % at 200 Hz (4.9 % at ff_hot, 0.7 % at ss_cold); the chop gain is 0.987 in both ranges (ac and chop benches, tt). Larger units flatten it further but bring bw_hi at ss_cold below the specification's 500 Hz: 5 x 5 um gives 525 Hz there.
