* Global mismatch parameters in the kit's form, values made up for the test
.param
+ sw_mm_cvpp_x = 9.000e-03 ;  not this one
+ sw_mm_cmim = 6.000e-03 ;  MIM capacitor
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
