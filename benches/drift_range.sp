bethall drift range: sensitivity from -40 to 125 C in 5 C steps
* ----------------------------------------------------------------------------
* drift_range.sp    Sensitivity over the whole range in 5 C steps
* ----------------------------------------------------------------------------

.include drift_bench.spice

.control
set num_threads=1
save v(outp) v(outn) v(ibias)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* Half-span sweeps in 5 C steps
* "option temp" overrides the corner's .temp line for the rest of the run.
* Each point is an op of its own, which ngspice starts afresh from the
* nodeset and not from the last point. A dc sweep of the field at ff and
* 1.98 V fell back to gmin and source stepping at most points and returned
* bias states that moved from point to point. IBIAS is written beside each
* point, and the post script rejects a temperature whose IBIAS moved.
echo "field celsius vdiff vbias" > drift_sweep.txt
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  foreach field -75 -37.5 0 37.5 75
    alter vfield dc=$field
    op
    let vdiff = v(outp) - v(outn)
    let vbias = v(ibias)
    echo "$field $celsius $&vdiff $&vbias" >> drift_sweep.txt
    destroy all
  end
end

.endc

.end
