* conv_sweep.spice    I-to-f sweep from 2 to 100 uA
* ----------------------------------------------------------------------------
* conv_sweep.spice    I-to-f sweep from 2 to 100 uA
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
* 15 inputs evenly spaced from 2 to 100 uA, then 20 uA for the f/I reference
foreach level 2u 9u 16u 23u 30u 37u 44u 51u 58u 65u 72u 79u 86u 93u 100u 20u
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
  wrdata sweep_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
