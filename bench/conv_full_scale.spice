* conv_full_scale.spice    converter at 100 uA, full-scale frequency
* ----------------------------------------------------------------------------
* conv_full_scale.spice    converter at 100 uA, full-scale frequency
* ----------------------------------------------------------------------------
* The drawn cells' own configurations run this deck with that one cell
* extracted and the others schematic; the point and its timing are
* conv_sweep's at 100 uA.
.include bench/conv_fixture.spice
* Every leaf cell's schematic; signoff drops the copy of each cell that the
* configuration lists and simulates its extraction instead.
.include spice/lr_bias.spice
.include spice/lr_mirror.spice
.include spice/lr_integrator.spice
.include spice/lr_comparator.spice
.include spice/lr_oneshot.spice
.include spice/lr_buffer.spice
vdd vdd 0 {vdd}

* The ramp starts at 0.3 V, under the comparator's lower threshold.
.ic v(xconv.ramp)=0.3

* conv_sweep's integration
.options method=gear trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

alter iin dc = 100u
* first trip after about 3.2 pC, then two nominal periods with margin
let period = 10.25e-12 / 100e-6 + 7e-9
let stop = 3.2e-12 / 100e-6 + 2.7 * period
let step = period / 250
tran $&step $&stop 0 $&step

let fout = v(fout)
let iin = i(vmeas)
let supply = v(vdd)
wrdata full_scale_1.dat fout iin supply
.endc
.end
