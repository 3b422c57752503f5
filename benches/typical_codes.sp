* Written by aegpyro.trimbench --typical; do not edit.
.param code_hi=13 code_lo=13
