# Floating dummy units broke the network's operating point

Cause: when we first took the vss shields out from between the columns of the feedback banks, the far row of dummy MIM units lost the shields they were tied to and floated. Their plates touched nothing but capacitors, and the plain ngspice sweep of the network alone on that extraction read the hi chain at 467 GOhm at 1 Hz instead of 12 GOhm, and the lo chain at 6.7 GOhm instead of 1.2 GOhm (tt). The extraction's devices differed from the working one only in those dummy nets.

Fix: the far row's dummies reach vss through a metal4 rail along the bank's far edge, which joins the two end shields, and the end columns stay tied to the shield beside them. With the rail the chains read 12.0 GOhm and 1.2 GOhm again, and the core passes LVS.
