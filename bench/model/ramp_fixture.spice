* ----------------------------------------------------------------------------
* ramp_fixture.spice    mirror and integrator on a held ramp node
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}

* bias reference, 1 MOhm and 1 pF source impedance
ibias  0      ibias  10u
rbias  ibias  0      1meg
cbias  ibias  0      1p
xbias  vdd 0 ibias vbp vbib lr_bias

* input, sensed at the pin
iin    0      isrc   dc 50u
rin    isrc   0      1g
cin    isrc   0      1p
vin    isrc   iin    0
xmir   vdd 0 iin ramp vbib lr_mirror

* switch held off
vrst   rst    0      0
xint   ramp   rst    0   lr_integrator

* wire loads as estimated for the converter
cwramp ramp   0      30f
cwrst  rst    0      40f
cwiin  iin    0      20f

vramp  ramp   0      0.2 ac 1
