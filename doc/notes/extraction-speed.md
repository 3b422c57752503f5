# The extracted core ran five times slower than its schematic

Cause: Magic writes every drawn unit as a device of its own, 721 MOSFETs and MIMs in the core against some 60 lines of schematic, where repeated units are one device with m and mult. The first 12 ms of the powerup bench took 200 s against 45 s for the schematic (ss_cold, three channels in the deck), the whole bench 14.5 minutes, and one sample of the trim bench, which then swept all 32 codes at three temperatures, 5.2 minutes. A CI run would have taken hours.

Fix: `make extract` writes the core's extraction with its parallel units merged (aegpyro.netlist): MOSFETs with the same four nets, model, W and L become one device with m and mult set to their count, as the schematic writes them, and every capacitance is kept. The channel's configuration points at that netlist. At tt the ac and noise figures agree with the unmerged extraction to five digits, and the powerup bench at ss_cold takes 3.5 minutes. The trim bench now runs one ngspice session in pipe mode and measures only the codes that the bisection asks for (about 20 points a sample instead of 192), 18 s a sample.

KLU was tried on the unmerged netlist and saved nothing. Dropping the shorted dummies alone saved 30 %.
