* mirror_dc.spice    mirror DC transfer
* ----------------------------------------------------------------------------
* mirror_dc.spice    mirror DC transfer
* ----------------------------------------------------------------------------

.include bench/mirror_fixture.spice
.include spice/lr_bias.spice

* input, swept from 2 uA
iin    0      isrc   2u

.control
set num_threads=1

* ports and labelled nets only, so the extracted mirror runs here too
save i(vin) i(vout) v(vdd) v(xdut.vb)

* sweep, 1 uA steps
dc iin 2u 100u 1u

let iin_pin = i(vin)
let ratio   = i(vout) / iin_pin
let vfb     = v(vdd) - v(xdut.vb)

* sweep points 2, 5, 50 and 100 uA
let n   = length(ratio)
let k2  = 0
let k5  = 3
let k50 = 48
let k100 = 98
let span_ok = (n = 99)
if span_ok
  let span_ok = (abs(iin_pin[k2] - 2u) lt 10n) & (abs(iin_pin[k5] - 5u) lt 10n)
  let span_ok = span_ok & (abs(iin_pin[k50] - 50u) lt 10n) & (abs(iin_pin[k100] - 100u) lt 10n)
end

if span_ok
  * worst errors, 5 to 100 uA
  let r50 = ratio[k50]
  let copy_worst  = 0
  let drift_worst = 0
  let k = k5
  while k <= k100
    let copy_here  = abs(ratio[k] - 1)
    let drift_here = abs(ratio[k] / r50 - 1)
    if copy_here > copy_worst
      let copy_worst = copy_here
    end
    if drift_here > drift_worst
      let drift_worst = drift_here
    end
    let k = k + 1
  end

  let copy_error_pct = 100 * copy_worst
  let gain_drift_pct = 100 * drift_worst
  let vfb_100u_v     = vfb[k100]

  echo "copy_error_pct = $&copy_error_pct"
  echo "gain_drift_pct = $&gain_drift_pct"
  echo "vfb_100u_v = $&vfb_100u_v"
else
  echo "error: sweep points are not at 2, 5, 50 and 100 uA"
end
.endc

.end
