# The lo range can latch with a strong lamp and a 10 GOhm shunt

Found while taking the final value of the overload bench. With 100 pA of lamp current and a 10 GOhm detector shunt, the lo range has two operating points at ss_cold: the linear one (COL 0.508 V) and a railed one (COL 0.015 V). In the railed state OUT sits near ground, IN is about 0.3 V above VCM, and the element next to OUT has its gate pulled to within 40 mV of ground by its sink. That element then runs at a quarter of its saturation current, less than the lamp current, so IN cannot come down.

A scratch run on the schematic (not a bench) at ss_cold drove 400 pA, beyond the lo range, for 100 ms and then 100 pA. The channel stayed railed for the remaining 180 ms of the record. A change of range clears the state, because chanctl then boosts the lo chain for 512 clocks (overload bench, met at every corner), and so does a reset.

Cause: the chain has no headroom for its gates once OUT falls below about V_SG of a half, 0.6 V at ss_cold.

Fix: the overload clamp between OUT and IN (overload-clamp.md) keeps the loop closed, so IN holds VCM and the chain's gates stay drivable. The case above, 400 pA then 100 pA with 10 GOhm at ss_cold, is 0.00056 mV from its held channel 20 ms after the pulse on the extracted core (recover bench with --at pulse=40p). The final value of the overload bench is taken from a held copy whose lamp ramps up from zero, so that it settles on the linear operating point.
