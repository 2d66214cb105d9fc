* ----------------------------------------------------------------------------
* mirror_fixture.spice    bias, pin sensing and held output around the mirror
* ----------------------------------------------------------------------------
* The deck that includes this defines the input source iin into node isrc.

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  0      ibsrc  10u
rbias  ibsrc  0      1meg
cbias  ibsrc  0      1p
vibias ibsrc  ibias  0
xbias  vdd 0 ibias vbp vbib lr_bias

* ----------------------------------------------------------------------------
* Input, sensed at the pin
* ----------------------------------------------------------------------------
rin    isrc   0      1g
cin    isrc   0      1p
vin    isrc   iin    0

* ----------------------------------------------------------------------------
* Output held at 0.2 V
* ----------------------------------------------------------------------------
vout   out    0      0.2
xdut   vdd 0 iin out vbib lr_mirror
