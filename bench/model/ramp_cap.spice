* ramp_cap.spice    ramp-node capacitance with every block attached
* ----------------------------------------------------------------------------
* ramp_cap.spice    ramp-node capacitance with every block attached
* ----------------------------------------------------------------------------
.include bench/model/ramp_fixture.spice

* comparator on the trip level
vtrip  vtsrc  0      0.4
rtrip  vtsrc  vtrip  1k
xcmp   vdd 0 ramp vtrip ibias vbp cmp lr_comparator
ccmp   cmp    0      10f
cwtrip vtrip  0      20f

.control
set num_threads=1
save i(vramp)

* capacitance from the admittance at 100 kHz, where the mirror's gate
* node follows and its Miller charge is counted
foreach current 2u 10u 50u 100u
  alter iin dc = $current
  foreach level 0 0.04 0.08 0.12 0.16 0.2 0.24 0.28 0.32 0.36 0.38 0.4
    alter vramp dc = $level
    ac lin 1 100k 100k
    let cap = -imag(i(vramp)) / (2 * pi * 100e3)
    let input = $current
    echo $&input $level $&cap >> ramp_cap.txt
    destroy all
  end
end
.endc
.end
