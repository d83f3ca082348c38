Reset test stopped after two codes
==================================

The reset testbench promised a start-up and three codes after reset, but it
stopped 175 clocks after EN. The first code comes 157.5 clocks after EN and
one follows every 13 clocks, so only two codes were checked for unknown
outputs.

The testbench now counts VALID pulses, stops two clocks after the third
code and fails through $fatal when three codes do not come within 200
clocks of EN. It prints reset_codes beside unknown_outputs.
