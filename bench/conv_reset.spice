* conv_reset.spice    ramp, top plate and comparator around each reset
* ----------------------------------------------------------------------------
* conv_reset.spice    ramp, top plate and comparator around each reset
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3 v(xconv.xint.top)=0.3

.control
set num_threads=1
save v(vdd) v(xconv.ramp) v(xconv.xint.top) v(xconv.rst) v(xconv.cmp)
alter iin dc = 100u
tran 0.05n 700n 0 0.05n

let half = v(vdd)[0] / 2
let restart = 0
let reset_level = 0
let cmp_high = 0

* Resets 2 to 5 follow a whole ramp; the first follows the preset.
foreach index 2 3 4 5
  meas tran rise_at when v(xconv.rst)=half rise=$index
  meas tran fall_at when v(xconv.rst)=half fall=$index
  meas tran top_at find v(xconv.xint.top) at=fall_at
  meas tran cmp_at find v(xconv.cmp) at=fall_at
  meas tran ramp_low min v(xconv.ramp) from=rise_at to=fall_at
  if abs(top_at) > restart
    let restart = abs(top_at)
  end
  if ramp_low > reset_level
    let reset_level = ramp_low
  end
  if cmp_at > half
    let cmp_high = cmp_high + 1
  end
end

* The ramp node may sit at most I Rz + 0.45 V. I Rz is read across Rz
* halfway up the last ramp.
meas tran first_release when v(xconv.rst)=half fall=1
meas tran ramp_peak max v(xconv.ramp) from=first_release to=700n
let mid_ramp = fall_at + 40n
meas tran ramp_mid find v(xconv.ramp) at=mid_ramp
meas tran top_mid find v(xconv.xint.top) at=mid_ramp
let irz = ramp_mid - top_mid
let irz_mv = irz / 1m
let margin_mv = (irz + 0.45 - ramp_peak) / 1m
let restart_mv = restart / 1m
let reset_mv = reset_level / 1m
let peak_v = ramp_peak
echo "ramp_peak_v = $&peak_v"
echo "irz_mv = $&irz_mv"
echo "ramp_margin_mv = $&margin_mv"
echo "top_restart_mv = $&restart_mv"
echo "ramp_in_reset_mv = $&reset_mv"
echo "cmp_high_at_release = $&cmp_high"
.endc
.end
