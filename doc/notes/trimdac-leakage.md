# Trim DAC off legs and boost leg leaked at 70 C

Cause: with 1/4 legs the mirror line sat only 0.2 V above an off leg's gate, and a 120-unit boost leg hung off the Idac node. At 70 C the off legs added 5.6 LSB at code 0. The legs were also of different widths, so the narrow-width effect gave 2 % step errors (design review run R3, schematic).

We made three attempts, each checked by `make review-r3` (.dc over the 32 codes at 0, 27 and 70 C, ss_cold and ff_hot, schematic) against the 0.5 % that the design review asks for.

| attempt | legs | worst deviation, tt 70 C | ff_hot |
|---|---|---|---|
| 1 | 0.5/8 units, gates switched to the line or to vss | 2.2 % | 3.2 % |
| 2 | 0.42/16 units, gates switched as before | 1.7 % | 2.2 % |
| 3 | 0.42/16 units, gates always on the line, each binary leg steered to Idac or parked on vdd | 0.04 % | 0.04 % |

In the first two attempts an unselected leg sat at V_GS = 0, and 31 such units leak 0.3 to 0.5 LSB at 70 C. A steered leg never turns off. When its bit is clear, its current goes to vdd through a 0.42/2 switch, and the 0.42/2 switch to Idac then has its source on Idac (about 0.5 V) and its gate at 0 V, so it is off by half a volt and leaks nothing that the sweep can see. Idac now carries only the base's drains and five switch junctions. The parked current (at most 31 LSB, 0.8 nA) is drawn from vdd and adds nothing measurable to the supply current.

Boost still adds three line currents through a 0.42/2 switch, so nothing extra sits on Idac.
