# The overlap after the settle state was one clock

Cause: the overlap states leave once their count is no longer zero, which counts two clocks only when they are entered with the count cleared. The hi and lo states clear it, but the boost window ended at count 255 (or 511) and passed its count on, so a settle state ending with RANGE high closed the hi switch and opened the lo switch one clock later instead of two. It was found by reading the RTL against the plan and confirmed in an Icarus run.

Fix: the end of the boost window clears the count, so every entry into an overlap state starts at zero. The powerup bench, which ends its settle state with RANGE high, met its rows before and after the change.
