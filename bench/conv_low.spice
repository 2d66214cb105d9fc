* conv_low.spice    f/I from 2 to 20 uA
* ----------------------------------------------------------------------------
* conv_low.spice    f/I from 2 to 20 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset just under the trip level
.ic v(xconv.ramp)=0.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

let index = 0
foreach level 2u 5u 10u 20u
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
  wrdata low_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
