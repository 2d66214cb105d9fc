* conv_supply.spice    f at 50 uA over 1.3, 1.4 and 1.5 V
* ----------------------------------------------------------------------------
* conv_supply.spice    f at 50 uA over 1.3, 1.4 and 1.5 V
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice

* The bench sets its own supply, so the corner's value is not used.
vdd vdd 0 {1.4 + 0}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch
alter iin dc = 50u

let index = 0
foreach supply 1.3 1.4 1.5
  let index = index + 1
  alter vdd dc = $supply

  * five periods of about 212 ns
  tran 0.1n 1.2u 0 0.2n

  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  wrdata supply_{$&index}.dat fout iin supply
  destroy all
end
.endc
.end
