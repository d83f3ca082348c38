Powered state of the disabled bias generator
============================================

With EN low the startup bench's operating point at tt, 1.98 V and -40 C came
out with PG at 0.36 V, NB at 1.19 V and 247 uA out of IBIAS, and the enable
case then did not settle within the run. The same state appeared at fs, 1.62 V
and -40 C. It is a second DC solution of the disabled circuit. With PG low,
MPNB drives NB and NBF high against MXNB, and A1's output sink MA7, biased
from NBF, holds A1O and PG low against MXPG. Both power-down switches are
minimum devices and lose to the mirrors they fight. Which solution the
operating point finds depends on the corner and on the rest of the circuit.
The first cut's schematic holds the same state at tt with EN low, when its
operating point is started there.

MXNBF now grounds NBF while EN is low. A1's tail and output sink are then off,
so nothing opposes MXPG and the mirrors stay off. An operating point with EN
low, started from the powered state by .nodeset, returns to the off state at
tt, fs and ff at 1.62 and 1.98 V and at -40 and 125 C (schematic).
