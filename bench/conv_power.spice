* conv_power.spice    supply current at 100 uA
* ----------------------------------------------------------------------------
* conv_power.spice    supply current at 100 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch vdd#branch
alter iin dc = 100u
tran 0.05n 2u 0 0.1n

let fout = v(fout)
let iin = i(vmeas)
let supply = v(vdd)
let idd = -i(vdd)
wrdata power.dat fout iin supply idd
.endc
.end
