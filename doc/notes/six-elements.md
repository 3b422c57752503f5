# The lo range lost its loop at full scale on weak dies

Cause: a network of N elements saturates at 2 N Ut / Rf, set by its weakest half. With four elements the lo network carried at most 123 pA at ss_cold (IN held at VCM, OUT swept, schematic), only 23 % above the 100 pA full scale. The design review of the clamp worked the lo recovery after a 1 nA pulse with 100 pA in range and found 5 ms with equal halves, 20 ms with one half 10 % weak and no recovery at 19 % weak. A scratch run of that case at ss_cold over 8 mismatch samples (typical codes, schematic, final value taken from the same record before the pulse) confirmed it: one sample could not carry 100 pA even before the pulse, and another was 35 mV off 20 ms after it.

Fix: six elements in each network, so the chain saturates at 1.5 times the current for the same resistance. The replica went from 49 to 33 units to keep the element current right, and each half got two MIM units. The same scratch run with six elements settled all 8 samples to within 3.3 mV. Linearity improved as well: the two-sided figure of the lin bench is 2.6 % at tt and 6.5 % at ss_cold (CI corners, extracted core), where four elements gave 6.9 % at tt.

The price is area. The lo network's 24 MIM units of 24 x 25 um took most of the core's 59,700 um2 while they sat across the halves; across whole elements they take a quarter of that area (doc/notes/hi-peaking.md).
