* comparator_well.spice    comparator pair well bias, schematic
* ----------------------------------------------------------------------------
* comparator_well.spice    pair well bias and its PNP estimate, schematic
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
* Emitter is the pair's p+ source, base the n-well, collector the substrate.
* The emitter is set to the pair's bias in the last operating point.
vpnp   emit   0      0
vcol   coll   0      0
xpnp   coll   0      emit  sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1

* junction currents by device name, so this deck needs the schematic netlist
save v(xdut.tail) v(xdut.well) vcol#branch
save @m.xdut.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xm2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdut.xm1.msky130_fd_pr__pfet_01v8[as] @m.xdut.xm2.msky130_fd_pr__pfet_01v8[as]

* input at the trip level
alter vin dc = 0.4
op
let vsw_trip_v = v(xdut.tail) - v(xdut.well)
print vsw_trip_v

* input at 0.45 V, the largest forward bias
alter vin dc = 0.45
op
let vsw_v = v(xdut.tail) - v(xdut.well)
let isw_fa = 1e15 * abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.xm2.msky130_fd_pr__pfet_01v8[ibs])
let area_um2 = 1e12 * (@m.xdut.xm1.msky130_fd_pr__pfet_01v8[as] + @m.xdut.xm2.msky130_fd_pr__pfet_01v8[as])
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
