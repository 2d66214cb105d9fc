* reset_loop.spice    comparator delay and reset dead time of the converter's loop
* ----------------------------------------------------------------------------
* reset_loop.spice    comparator delay and reset dead time of the converter's loop
* ----------------------------------------------------------------------------
* The converter's loop, with the mirror and lr_bias fed as in conv_fixture,
* so the dead time carries the mirror's kick on n3 at each reset. The delay
* is read on the ramp port, where the comparator looks, and the dead time on
* the array's top plate (xint.top), where Rz carries no I Rz step.
vdd    vdd    0      {vdd}

* bias reference, 1 MOhm and 1 pF source impedance
ibias  0      ibias  10u
rbias  ibias  0      1meg
cbias  ibias  0      1p
xbias  vdd 0 ibias vbp vbib lr_bias

* input, 1 GOhm and 1 pF source impedance, sensed at the pin
iin    0      isrc   dc 50u
rin    isrc   0      1g
cin    isrc   0      1p
vin    isrc   iin    0
xmir   vdd 0 iin ramp vbib lr_mirror

* trip level through 1 kOhm
vtrip  vtsrc  0      0.4
rtrip  vtsrc  vtrip  1k

xint   ramp   rst    0   lr_integrator
xcmp   vdd 0 ramp vtrip ibias vbp cmp lr_comparator
xosh   vdd 0 cmp ibias rst lr_oneshot
xbuf   vdd 0 rst fout lr_buffer
cload  fout   0      1p

* wire loads as estimated for the converter
cwramp ramp   0      30f
cwrst  rst    0      40f
cwcmp  cmp    0      10f
cwiin  iin    0      20f
cwtrip vtrip  0      20f
cwbias ibias  0      30f
cwvbp  vbp    0      20f
cwvbib vbib   0      15f
cwfout fout   0      20f

* Each run starts 30 mV under the trip level, fires once, ramps from the
* reset and crosses again, so the second crossing follows a real reset.
.ic v(ramp)=0.37 v(xint.top)=0.37

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp xint.top cmp rst vdd vin#branch

let index = 0
foreach level 0.5u 2u 5u 10u 20u 35u 50u 75u 100u
  let index = index + 1
  alter iin dc = $level
  * 12.5 pC a period covers the capacitor's high corner with margin
  let period = 12.5e-12 / $level + 10e-9
  let stop = 1.2e-12 / $level + period + 40e-9
  * the first run only fires once, after 30 mV of a high-corner ramp
  if $level lt 1u
    let stop = 1.2e-12 / $level
  end
  * conv_sweep's step
  let step = period / 2000
  let limit = step
  if limit gt 0.5n
    let limit = 0.5n
  end
  tran $&step $&stop 0 $&limit

  let top = v(xint.top)
  let iin = i(vin)
  let supply = v(vdd)
  wrdata reset_loop_{$&index}.dat ramp cmp rst supply top iin
  destroy all
end
.endc
.end
