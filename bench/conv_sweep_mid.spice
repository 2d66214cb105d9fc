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

* Gear integration: trapezoidal steps ring on the 25 Ohm reset of the 25 pF
* array and leave the ramp below ground. A truncation-error tolerance of 1
* (trtol) resolves each trip and reset, and KLU solves the extracted cells'
* matrix about a fifth faster.
.options method=gear trtol=1 klu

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

  * A step of 4 ns let a trip fall inside one step in a mismatch sample at
  * ff_hot, so no step exceeds 2 ns, against the comparator's 6 to 8 ns.
  let step = period / 250
  if step gt 2n
    let step = 2n
  end
  tran $&step $&stop 0 $&step

  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  wrdata mid_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
