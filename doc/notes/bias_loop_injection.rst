Crosstalk between loop measurements
===================================

The first stability bench injected into the A1 loop and the A2 loop in the
same AC run. Each loop then saw the other injection as well, and the A2
margin read 82.6 degrees instead of 75.7. The bench now makes four AC runs,
a voltage run and a current run for each loop, with every other injection at
zero.
