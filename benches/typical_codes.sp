* Written by aegpyro.trimbench --typical; do not edit.
.param code_hi=15 code_lo=13
