Ground path of the pnp array
============================

The bases and collectors of the 3 x 3 pnp array and its ring of dummies
reached VSS through one metal1 drop at the lower left dummy. The collector
current of Q1 and Q8 flowed there through the li1 of the abutting collector
rings, so the whole array rose by about 1.7 mV above VSS, and the units
further from that corner rose more than the others.

The array now has a metal1 mesh over every ring line, with contacts to the
li1 rings every 3.2 um, and a drop to the VSS track below each of its five
columns. No unit is then more than half a cell of ring li1 from metal1, and
the rise is estimated at a few tens of microvolts. The emitter drops are on
metal3 and cross the mesh freely.
