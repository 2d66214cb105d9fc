* mirror_ac.spice    mirror current-gain bandwidth
* ----------------------------------------------------------------------------
* mirror_ac.spice    mirror current-gain bandwidth
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  0      ibsrc  10u
rbias  ibsrc  0      1meg
cbias  ibsrc  0      1p
vibias ibsrc  ibias  0
xbias  vdd 0 ibias vbp vbib lr_bias

* ----------------------------------------------------------------------------
* Input at 50 uA, sensed at the pin
* ----------------------------------------------------------------------------
iin    0      isrc   dc 50u ac 1
rin    isrc   0      1g
cin    isrc   0      1p
vin    isrc   iin    0

* ----------------------------------------------------------------------------
* Output held at 0.2 V
* ----------------------------------------------------------------------------
vout   out    0      0.2
xdut   vdd 0 iin out vbib lr_mirror

.control
set num_threads=1
save i(vin) i(vout)

ac dec 40 1k 2g

* gain against the pin current, not the source setting
let gain_db = db(i(vout) / i(vin))
let gain_lf = gain_db[0]
let peak    = vecmax(gain_db) - gain_lf
let target  = gain_lf - 3
let f3db    = 0
meas ac f3db when gain_db=$&target fall=1

if f3db > 0
  let bw_mhz  = f3db / 1e6
  let peak_db = peak
  if peak_db < 0
    let peak_db = 0
  end
  echo "bw_mhz = $&bw_mhz"
  echo "peak_db = $&peak_db"
else
  echo "error: no -3 dB crossing below 2 GHz"
end
.endc

.end
