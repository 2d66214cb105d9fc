* comparator_noise.spice    input noise of the comparator under its threshold
* ----------------------------------------------------------------------------
* comparator_noise.spice    input noise of the comparator under its threshold
* ----------------------------------------------------------------------------
* The input sits 10 mV under the rising threshold, where the preamplifier is
* linear and the output is still low. The noise is read across the second
* stage's diode loads, so the second pair's own noise counts, and is referred
* to the input by the run's own gain. That gain, output / input, is also the
* comparator's small-signal response: lissome_ramp.model_bench integrates
* the input-referred density up to its -3 dB frequency.
.param level = 0.39

vdd    vdd    0      {vdd}

* bias reference, 1 MOhm and 1 pF source impedance
ibias  0      ibias  10u
rbias  ibias  0      1meg
cbias  ibias  0      1p
xbias  vdd 0 ibias vbp vbib lr_bias

* trip level through 1 kOhm
vtrip  vtsrc  0      0.4
rtrip  vtsrc  vtrip  1k
cwtrip vtrip  0      20f

vin    ramp   0      dc {level} ac 1
xcmp   vdd 0 ramp vtrip ibias vbp cmp lr_comparator
ccmp   cmp    0      10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xcmp.drain2, xcmp.drain1) vin dec 10 1 10g 1
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata comparator_noise.dat output input
wrdata comparator_noise_sources.dat all
.endc
.end
