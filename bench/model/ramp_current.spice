* ramp_current.spice    ramp current against input and ramp level
* ----------------------------------------------------------------------------
* ramp_current.spice    ramp current against input and ramp level
* ----------------------------------------------------------------------------
* The comparator's gate draws no current and slows the DC sweep fivefold,
* so it is left off here and attached in ramp_cap.
.include bench/model/ramp_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vramp)

let index = 0
foreach level 0 0.01 0.02 0.04 0.07 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.44
  let index = index + 1
  alter vramp dc = $level
  dc iin 0.1u 2u 0.1u
  let pin = i(vin)
  let iout = i(vramp)
  let level = 0 * iout + $level
  wrdata ramp_current_low_{$&index}.dat pin iout level
  destroy all
  dc iin 2.5u 110u 2.5u
  let pin = i(vin)
  let iout = i(vramp)
  let level = 0 * iout + $level
  wrdata ramp_current_{$&index}.dat pin iout level
  destroy all
end
.endc
.end
