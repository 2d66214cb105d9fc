* mirror_bias.spice    mirror ib and well currents, schematic
* ----------------------------------------------------------------------------
* mirror_bias.spice    mirror ib and well currents, schematic
* ----------------------------------------------------------------------------

.include bench/mirror_fixture.spice

* input, swept from 2 uA
iin    0      isrc   2u

.control
set num_threads=1

* device currents read by name, so this deck needs the schematic netlist
save i(vin) i(vout) v(vdd) v(xdut.vb)
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xm7.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[ibd]

* sweep, 1 uA steps
dc iin 2u 100u 1u

let iin_pin = i(vin)
let ib      = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id])
let vfb     = v(vdd) - v(xdut.vb)
let ibulk   = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xm4.msky130_fd_pr__pfet_01v8[ibd]
let ibulk   = ibulk + @m.xdut.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xm5.msky130_fd_pr__pfet_01v8[ibd]
let ibulk   = ibulk + @m.xdut.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xm6.msky130_fd_pr__pfet_01v8[ibd]
let ibulk   = ibulk + @m.xdut.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xm7.msky130_fd_pr__pfet_01v8[ibd]

* sweep points 2, 5, 50 and 100 uA
let n   = length(iin_pin)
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
  let ib_2u_ua       = 1e6 * ib[k2]
  let ib_100u_ua     = 1e6 * ib[k100]
  let vfb_100u_v     = vfb[k100]
  * source and drain junctions of the MOS models only, the vertical PNP is not in them
  let ibulk_100u_na  = 1e9 * abs(ibulk[k100])

  echo "ib_2u_ua = $&ib_2u_ua"
  echo "ib_100u_ua = $&ib_100u_ua"
  echo "vfb_100u_v = $&vfb_100u_v"
  echo "ibulk_100u_na = $&ibulk_100u_na"
else
  echo "error: sweep points are not at 2, 5, 50 and 100 uA"
end
.endc

.end
