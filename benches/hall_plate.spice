* ----------------------------------------------------------------------------
* hall_plate.spice    Bench model of the Hall plate
* ----------------------------------------------------------------------------

* The field enters as a voltage, V(B) = field in mT. The Hall voltage rides on
* the bridge mid-points through ideal sources placed in series with the sense
* terminals, so the preamp sees it through the arms' own resistance.
* noiseless=1 keeps every value and silences the arms for the preamp figure.

.subckt hall_plate BIAS GND HP HN B noiseless=0
.param rarm      = 2.0k
.param tcarm1    = 4.0e-3
.param tcarm2    = 1.0e-5
.param sens27    = 0.1467e-3
.param vbiasnom  = 1.5
.param curvature = 0.3431
.param mu27      = {1 - curvature*(67/180)*(67/180)}

* Bridge arms
rtp   BIAS  midp  {rarm}  tc1={tcarm1}  tc2={tcarm2}  noisy={1-noiseless}
rbp   midp  GND   {rarm}  tc1={tcarm1}  tc2={tcarm2}  noisy={1-noiseless}
rtn   BIAS  midn  {rarm}  tc1={tcarm1}  tc2={tcarm2}  noisy={1-noiseless}
rbn   midn  GND   {rarm}  tc1={tcarm1}  tc2={tcarm2}  noisy={1-noiseless}

* Hall voltage
* temper follows .temp and a later "option temp", so one deck can sweep it.
bhall hall  GND   v = {sens27} * V(B) * V(BIAS,GND) / {vbiasnom}
+                     * (1 - {curvature}*((temper + 40)/180)*((temper + 40)/180)) / {mu27}
bhp   HP    midp  v = 0.5*V(hall,GND)
bhn   midn  HN    v = 0.5*V(hall,GND)
.ends hall_plate
