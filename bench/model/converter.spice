* converter.spice    transistor converter at 50 uA for the model
* ----------------------------------------------------------------------------
* converter.spice    transistor converter at 50 uA for the model
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* Starts as a conv_sweep point, with the ramp under the lower threshold.
.ic v(xconv.ramp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

alter iin dc = 50u
let period = 10.25e-12 / 50u + 7e-9
let stop = 3.2e-12 / 50u + 2.7 * period
let step = period / 2000
tran $&step $&stop 0 0.5n

let fout = v(fout)
let iin = i(vmeas)
let supply = v(vdd)
wrdata converter.dat fout iin supply
.endc
.end
