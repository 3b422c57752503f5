# One slow die recovered slowly at its untrimmed code

Cause: the recover bench runs every die at the typical codes (15 hi, 13 lo), not at its own trimmed code. In the 40-sample run at ss_cold (`make review-recover CASE="shunt=10g,sign=1,after=1"`, extracted core of commit 1515b1d, doc/review/recover.txt) sample 22 is a die whose lo chain is about 37 % slow at code 13. Its saturation current after a 1 nA pulse, with 100 pA of lamp after it, leaves little margin above that 100 pA, so OUT came back at about 8.5 mV/ms and was still 55.5 mV from its value before the pulse 20 ms after the pulse ended; it reaches 5 mV after about 27 ms. Every other sample was within 5 mV (hi within 0.41 mV).

Check: the same 22 seeds rerun with the lo code at 27, the code that trims a die of that speed (`signoff sim signoff/aegpyrochannel.toml recover --corner ss_cold --samples 22 --at shunt=10g --at sign=1 --at after=1 --at code_lo=27`, extracted core of commit 1515b1d): every sample, sample 22 included, is within 0.0018 mV of its value before the pulse (lo) and within 0.50 mV (hi).

Fix: none in the circuit. The production trim sets each die's code, and at that code the slow die recovers like the rest. The untrimmed miss stays listed in doc/design_review.rst under F1.

Rerun on the core with its capacitors across whole elements (same command and seeds, typical codes 13 and 13, doc/review/recover.txt): no sample misses, the worst is 0.47 mV (hi) and 0.0046 mV (lo). Each redrawing reorders the extracted devices, so the same seeds draw other dies; that run does not show that the slow die above would now recover at its untrimmed code.
