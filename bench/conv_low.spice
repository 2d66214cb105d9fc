* conv_low.spice    f/I from 2 to 20 uA
* ----------------------------------------------------------------------------
* conv_low.spice    f/I from 2 to 20 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

let index = 0
foreach level 2u 5u 10u 20u
  let index = index + 1
  alter iin dc = $level

  * first trip after about 3.2 pC, then two nominal periods with margin
  let period = 10.25e-12 / $level + 7e-9
  let stop = 3.2e-12 / $level + 2.7 * period
  let step = period / 2000

  * A reset taken in steps of over 0.5 ns can leave the ramp far below
  * ground and change the next period by several percent.
  let limit = step
  if limit > 0.5n
    let limit = 0.5n
  end
  tran $&step $&stop 0 $&limit

  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  wrdata low_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
