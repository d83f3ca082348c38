Strobe gate check paired the wrong clock edges
==============================================

STROBE is COMPARE gated by the low clock phase. The gate glitches at the
sampling edge if COMPARE rises at the gate before CLK does, so the first
constraint file held COMPARE (the gate's data input) with a hold data check
against the rising CLK at the gate. OpenSTA timed that check against the
rising edge one period before the launch, which gave about 499 ns of slack
whatever the layout. A multicycle of 2 moved the check onto the same edge,
but the flow writes the constraints back at every step with the multicycle
ahead of the data check. When read again, the multicycle named a pin that
was not yet an endpoint and was dropped with warning STA-1551.

The check is now written the other way round, with CLK at the gate as the
constrained pin and a setup data check against COMPARE, which OpenSTA pairs
on the same edge without an exception. On the synthesised netlist with ideal
clocks it reads -1.37 ns, which the floorplan's repair cannot mend (warning
RSZ-0062), because only the clock path to the gate has a delay there. On the
routed sequencer it reads +0.15 ns at the fast corner and +0.83 ns at the
slow corner, because the register's clock comes later out of the tree than
the gate's. It is the worst setup slack of the flow.
