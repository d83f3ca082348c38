Sequencer outputs stuck at zero in d_cosim
==========================================

The first cosimulation wrapper had one 37-bit output vector. In ngspice the
bridged outputs stayed at zero, although the same vvp file ran correctly in a
plain Icarus testbench. A small module showed that the Icarus shim of d_cosim
passes a vector of up to 32 bits and drops a wider one without a message.

The wrapper now has two output vectors, the 25 analog controls and the 12
result bits (CODE, VALID, READY).
