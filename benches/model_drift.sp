bethall model_drift: transistor sensitivity at one temperature
* ----------------------------------------------------------------------------
* model_drift.sp    Field points of the drift bench at the header's .temp
* ----------------------------------------------------------------------------

.include drift_bench.spice

.control
set num_threads=1
save v(outp) v(outn) v(ibias)

* Field points
* One op a point, as in drift.sp, because dc sweeps of the field returned
* wrong bias states at the fast corner. IBIAS is written beside each point
* so that the script can reject a temperature whose bias state moved.
foreach field -75 -37.5 0 37.5 75
  alter vfield dc=$field
  op
  let vdiff = v(outp) - v(outn)
  let vbias = v(ibias)
  echo "sweep_point $field $&vdiff $&vbias"
  destroy all
end
.endc

.end
