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
save i(vramp) v(ramp) v(xint.top)

* Admittance of the port near the inverse ramp time of each input, f =
* I / 10 pC, with the array's top plate probed. Rz lies between the two, so
* the port current is written with the top plate's voltage and split in
* lissome_ramp.extract. Each line: input, level, frequency, the port current
* and the top plate's voltage as real and imaginary parts, for 1 V on the port.
foreach current 2u 10u 50u 100u
  alter iin dc = $current
  let freq = $current / 10e-12
  foreach level 0 0.04 0.08 0.12 0.16 0.2 0.24 0.28 0.32 0.36 0.38 0.4
    alter vramp dc = $level
    ac lin 1 $&freq $&freq
    let iport = -i(vramp)
    let ire = real(iport)
    let iim = imag(iport)
    let vre = real(v(xint.top))
    let vim = imag(v(xint.top))
    let input = $current
    echo $&input $level $&freq $&ire $&iim $&vre $&vim >> ramp_cap.txt
    destroy all
  end
end
.endc
.end
