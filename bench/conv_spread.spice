* conv_spread.spice    full scale and its terms at 100, 50 and 20 uA
* ----------------------------------------------------------------------------
* conv_spread.spice    full scale and its terms at 100, 50 and 20 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* Rz bypass for the same sample without Rz
* The bypass reaches into the converter by flattened node name, so the
* sample's mismatch draws stay those of lr_converter itself.
rbypass xconv.ramp xconv.xint.top 1t

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3 v(xconv.xint.top)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch xconv.ramp xconv.xint.top xconv.cmp xconv.rst

let index = 0
foreach shunt 1t 1m
  alter rbypass = $shunt
  foreach level 100u 50u 20u
    let index = index + 1
    alter iin dc = $level

    * first trip after about 3.2 pC, then three nominal periods with margin
    let period = 10.25e-12 / $level + 7e-9
    let stop = 3.2e-12 / $level + 3.7 * period
    let step = period / 2000
    let limit = step
    if limit gt 0.5n
      let limit = 0.5n
    end
    tran $&step $&stop 0 $&limit

    let fout = v(fout)
    let iin = i(vmeas)
    let supply = v(vdd)
    let ramp = v(xconv.ramp)
    let top = v(xconv.xint.top)
    let cmp = v(xconv.cmp)
    let rst = v(xconv.rst)
    wrdata spread_{$&index}.dat fout iin supply ramp top cmp rst
    destroy all
  end
end
.endc
.end
