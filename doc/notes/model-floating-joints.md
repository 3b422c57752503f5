# The model's operating point found singular joints

Cause: the element current I0 follows the DAC current, which is zero at the first iteration of an operating point, so a chain's joints had only capacitors to hold them and ngspice reported a singular matrix at the lo chain's first joint, then recovered by gmin stepping.

Fix: each element carries gleak = 1 fS in parallel, a millionth of its conductance, so every joint is defined from the first iteration.
