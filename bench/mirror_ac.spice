* mirror_ac.spice    mirror current-gain bandwidth
* ----------------------------------------------------------------------------
* mirror_ac.spice    mirror current-gain bandwidth
* ----------------------------------------------------------------------------

.include bench/mirror_fixture.spice

* input at 50 uA
iin    0      isrc   dc 50u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

ac dec 40 1k 2g

* gain against the pin current, not the source setting
let gain_db = db(i(vout) / i(vin))
wrdata mirror_ac.dat gain_db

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
