* hall_plate.spice without its curvature
.subckt hall_plate BIAS GND HP HN B noiseless=0
.param rarm      = 2.0k
.param tcarm1    = 4.0e-3
.param tcarm2    = 1.0e-5
.param sens27    = 0.1467e-3
.param vbiasnom  = 1.5
.ends hall_plate
