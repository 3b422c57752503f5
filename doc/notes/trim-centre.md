# The nominal die sat off the middle of the trim span

Cause, first cut: the column buffer's gain of 0.84 and the DAC's systematic LSB (23.5 pA against 20.8 pA) moved the nominal die to code 10, which left only 10 codes below it. A replica of 49 units put it at code 16 in both ranges (trim bench, tt, no mismatch, four elements, schematic).

Cause, drawn core: with six elements and the replica scaled to 33 units, the extracted core trimmed to codes 18 (hi) and 17 (lo). The hi chain's spread before trim has a long slow tail, because one weak half raises its element's resistance far more than a strong half lowers it. In one 40-sample run (trim bench, tt, extracted core of commit 8657731) a sample sat 54 % above nominal at code 16, ran out of span at code 31 and kept 12.1 % of error.

Fix: the replica has 30 units, so the nominal die trims to code 15 (hi) and 13 (lo) (extracted core of commit 1515b1d), where code 31 still corrects a die 45 % slow in the hi range. The lo range keeps 13 codes below its nominal, enough for its faster tail. The 40-sample run of the trim bench in CI holds the result.

Note that every change of the drawn core reorders its devices in the extraction, so the same seeds draw another set of samples; the tails of two 40-sample runs are not comparable die by die.

Later, with the MIM units across whole elements (doc/notes/hi-peaking.md), the hi range no longer reads high at 100 Hz from its peaking, and the nominal die trims to code 13 in both ranges (`python3 -m aegpyro.trimbench --typical`, extracted core), which leaves 18 codes above it for the hi range's slow tail.
