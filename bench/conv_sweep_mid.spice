* conv_sweep_mid.spice    midpoints of the I-to-f sweep grid
* ----------------------------------------------------------------------------
* conv_sweep_mid.spice    midpoints of the I-to-f sweep grid
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* Each point starts with the ramp at 0.3 V, under the comparator's lower
* threshold in every mismatch sample, so the operating point is unique and
* three pulses span two whole periods.
.ic v(xconv.ramp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

let index = 0
* the 14 midpoints of conv_sweep's grid, which halve its spacing
foreach level 5.5u 12.5u 19.5u 26.5u 33.5u 40.5u 47.5u 54.5u 61.5u 68.5u 75.5u 82.5u 89.5u 96.5u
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
  wrdata mid_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
