reset undoes option temp
========================

A characterisation loop that set the temperature with "option temp" and then
changed a parameter with alterparam and reset gave the same gm/ID at -40, 27
and 125 C. reset rebuilds the circuit from the netlist and restores its own
temperature (the .temp line, or 27 C).

Every loop now sets "option temp" after reset. The drift bench does not use
reset, and the noise bench does use it but keeps the corner's .temp line,
which is what it needs.
