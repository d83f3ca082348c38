B-source pwr() keeps the sign of its base
=========================================

A stand-in bias current written as a polynomial in (temper - 27) with pwr()
read 6.35 uA at -40 C instead of 8.05 uA, and the drift bench showed -19% at
-40 C. In ngspice, pwr(x, y) returns sign(x) |x|^y, so every even power of a
negative base changed sign.

Powers in behavioural sources are now written as products. The plate model's
mobility term uses ((temper + 40)/180) squared as a product for the same
reason, although its base stays positive from -40 C up.
