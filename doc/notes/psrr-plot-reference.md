# The supply rejection deck lost its first plot's vector

Cause: the psrr deck runs two ac analyses a range, the first with the ripple source on and the second with the detector current on, and writes both results into one file from the second plot. It kept the first plot's name with `set supply_plot = $curplot` and read the vector back as `$supply_plot.supply`. ngspice takes the whole of `supply_plot.supply` as the variable's name, finds no such variable, and the deck wrote no file.

Fix: the deck writes `{$supply_plot}.supply`, which ends the variable's name at the brace. The plot name is not written into the deck, because `alterparam` and `reset` before the lo range go on numbering the plots. The test case psrr_coupling.sp runs the same control block through ngspice on an ideal stage with 1 pF from the supply to its input and reads 628 fA/mV at 100 Hz in both ranges.
