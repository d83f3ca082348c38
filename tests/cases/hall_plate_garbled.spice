* hall_plate.spice with a garbled arm resistance
.subckt hall_plate BIAS GND HP HN B noiseless=0
.param rarm      = two-k
.param tcarm1    = 4.0e-3
.param tcarm2    = 1.0e-5
.param sens27    = 0.1467e-3
.param vbiasnom  = 1.5
.param curvature = 0.3431
.ends hall_plate
