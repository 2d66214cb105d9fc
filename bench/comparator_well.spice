* comparator_well.spice    comparator tail headroom and well bias, schematic
* ----------------------------------------------------------------------------
* comparator_well.spice    tail headroom and well bias, schematic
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

.control
set num_threads=1

* Saturation margins by device name, so this deck needs the schematic netlist.
* Both pairs have their n-wells on their own sources, so no well is forward
* biased and the source-to-well bias is printed as a check of the netlist.
save v(vdd) v(xdut.ptail) v(xdut.tail) v(xdut.prep) v(xdut.prem) v(xdut.mirror)
save @m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vbs] @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vbs]

* input at the trip level
alter vin dc = 0.4
op
let ptail_margin_trip_v = v(vdd) - v(xdut.ptail) - abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_trip_v = v(vdd) - v(xdut.tail) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
print ptail_margin_trip_v
print tail_margin_trip_v

* input at 0.45 V, all of the preamplifier current in xpb
alter vin dc = 0.45
op
let ptail_v = v(xdut.ptail)
let ptail_margin_v = v(vdd) - v(xdut.ptail) - abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_v = v(xdut.ptail) - v(xdut.prem) - abs(@m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = v(vdd) - v(xdut.tail) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_margin_v = v(xdut.mirror) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let well_bias_v = abs(@m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vbs]) + abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vbs])
print ptail_v
print ptail_margin_v
print pair_margin_v
print tail_margin_v
print mirror_margin_v
print well_bias_v
.endc

.end
