* conv_sweep.spice    I-to-f sweep from 2 to 100 uA
* ----------------------------------------------------------------------------
* conv_sweep.spice    I-to-f sweep from 2 to 100 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* Each point starts with the ramp just under the trip level, so that
* three pulses span two whole periods.
.ic v(xconv.ramp)=0.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

let index = 0
foreach level 2u 5u 10u 20u 35u 50u 75u 100u
  let index = index + 1
  alter iin dc = $level

  * first trip after about 1.5 pC, then two nominal periods with margin
  let period = 10.25e-12 / $level + 7e-9
  let stop = 1.5e-12 / $level + 2.7 * period
  let step = period / 2000
  tran $&step $&stop 0 $&step

  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  wrdata sweep_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
