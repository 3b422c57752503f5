* Written by aegpyro.trimbench --typical; do not edit.
.param code_hi=18 code_lo=17
