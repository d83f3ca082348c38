Tests failed in a fresh shell
=============================

`make test` in a shell without PDK_ROOT failed one test with
"KeyError: 'PDK_ROOT'", because the DAC model's kit test reads the MIM
parameters from the kit. Only .ci/run gave the kit's folder a default.

The Makefile now defaults PDK_ROOT to /opt/pdk, PDK to sky130A and FLOW_HOME
to /opt/orfs/flow and exports them, and it stops with a message naming
PDK_ROOT when no kit is found there. The test fails with the same plain
message when it runs outside make without PDK_ROOT.
