Loop gain read low through a printed resistance
===============================================

The stability bench measures each loop across a res_high_po break resistor and
takes its value from a 10 uA DC step across it. The first version passed the
value on as a printed string of six digits. At 81.5 dB the branch current of
the shunt run differs from the injected current by about one part in 12000, so
the rounding moved A1's loop gain at tt from 81.508 dB to 81.483 dB. The bench
now keeps the resistance as a vector and reads it from the step's plot. Phase
margin, crossover and both loop gains then equal those of an ideal zero-volt
source placed in series with the same resistor.
