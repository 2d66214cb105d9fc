* converter.spice    transistor converter at 2, 10, 50 and 100 uA for the model
* ----------------------------------------------------------------------------
* converter.spice    transistor converter at 2, 10, 50 and 100 uA for the model
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* Starts as a conv_sweep point, with the ramp under the lower threshold.
.ic v(xconv.ramp)=0.3

* conv_sweep's integration
.options method=gear trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch

* The inputs are CONVERTER_UA of lissome_ramp.model_bench; 50 uA is judged
* by the model_agreement row.
let index = 0
foreach level 2u 10u 50u 100u
  let index = index + 1
  alter iin dc = $level

  * conv_sweep's run length and step
  let period = 10.25e-12 / $level + 7e-9
  let stop = 3.2e-12 / $level + 2.7 * period
  let step = period / 250
  if step gt 2n
    let step = 2n
  end
  tran $&step $&stop 0 $&step

  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  wrdata converter_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
