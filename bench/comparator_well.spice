* comparator_well.spice    comparator headroom and well bias, schematic
* ----------------------------------------------------------------------------
* comparator_well.spice    headroom, well bias and its PNP estimate
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
iref   0      ibias  10u
rref   ibias  0      1meg
cref   ibias  0      1p
xbias  vdd    0      ibias vbp vbib lr_bias

* ----------------------------------------------------------------------------
* Inputs, trip level through 1 kOhm and the ramp held at 0.45 V
* ----------------------------------------------------------------------------
vtrip  trip   0      0.4
rtrip  trip   inm    1k
vin    inp    0      0.45
xdut   vdd    0      inp inm ibias vbp out lr_comparator

* ----------------------------------------------------------------------------
* Vertical PNP of the kit, emitter 3.4 um by 3.4 um
* ----------------------------------------------------------------------------
* Emitter is the preamplifier pair's p+ source, base its n-well, collector
* the substrate. The emitter is set to the pair's bias in the last operating
* point.
vpnp   emit   0      0
vcol   coll   0      0
xpnp   coll   0      emit  sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1

* margins and junction currents by device name, so this deck needs the
* schematic netlist
save v(vdd) v(xdut.ptail) v(xdut.well) v(xdut.tail) v(xdut.prem) v(xdut.mirror) vcol#branch
save @m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xpb.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xpa.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xpb.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdut.xpa.msky130_fd_pr__pfet_01v8[as] @m.xdut.xpb.msky130_fd_pr__pfet_01v8[as]

* input at the trip level
alter vin dc = 0.4
op
let ptail_margin_trip_v = v(vdd) - v(xdut.ptail) - abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_trip_v = v(vdd) - v(xdut.tail) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let vsw_trip_v = v(xdut.ptail) - v(xdut.well)
print ptail_margin_trip_v
print tail_margin_trip_v
print vsw_trip_v

* input at 0.45 V, the largest forward bias and all of the preamplifier
* current in xpb
alter vin dc = 0.45
op
let ptail_v = v(xdut.ptail)
let ptail_margin_v = v(vdd) - v(xdut.ptail) - abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_v = v(xdut.ptail) - v(xdut.prem) - abs(@m.xdut.xpb.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_v = v(vdd) - v(xdut.tail) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_margin_v = v(xdut.mirror) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let vsw_v = v(xdut.ptail) - v(xdut.well)
let isw_fa = 1e15 * abs(@m.xdut.xpa.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xpb.msky130_fd_pr__pfet_01v8[ibs])
let area_um2 = 1e12 * (@m.xdut.xpa.msky130_fd_pr__pfet_01v8[as] + @m.xdut.xpb.msky130_fd_pr__pfet_01v8[as])
print ptail_v
print ptail_margin_v
print pair_margin_v
print tail_margin_v
print mirror_margin_v
print vsw_v
print isw_fa
print area_um2

* Each analysis opens a new plot, so the bias and area go on as variables.
set bias = "$&vsw_v"
set area = "$&area_um2"

* PNP at the same bias, scaled from its 11.56 um2 emitter to the pair's sources
if area_um2 > 0.1 & area_um2 < 1000
  alter vpnp dc = $bias
  op
  let ic_pnp_fa = 1e15 * abs(i(vcol)) * $area / 11.56
  print ic_pnp_fa
else
  echo "error: pair source area of $area um2 read from the devices"
end
.endc

.end
