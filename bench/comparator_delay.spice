* comparator_delay.spice    comparator delay, hysteresis and supply current
* ----------------------------------------------------------------------------
* comparator_delay.spice    delay, hysteresis and supply current
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vgnd  vss   0     0

* bias
iref  0     ibias 10u
rref  ibias 0     1meg
cref  ibias 0     1p
xbias vdd   vss   ibias vbp vbib lr_bias

* trip level
vtrip trip  0     0.4
rtf   trip  inmf  1k
rts   trip  inms  1k

* fast ramp, 100 uA into 25 pF
* The switch is held on at start, released, and fired again at 116 ns, well
* after the first crossing, so the delay is read on the ramp after a reset.
ifast 0     rampf 100u
cfast rampf 0     25p
vrstf rstf  0     pwl(0 {vdd} 5n {vdd} 5.1n 0 116n 0 116.1n {vdd} 121n {vdd} 121.1n 0)
xswf  rampf rstf  0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 as=31.9 ad=29 ps=243.2 pd=232
vmeas vdd   vddf  0
xfast vddf  vss   rampf inmf ibias vbp outf lr_comparator
xldfn ldf   outf  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xldfp ldf   outf  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
cwf   outf  0     10f

* slow ramp, 2 uA up through the trip level and back down
* The capacitor starts at 0.345 V and is lifted to 0.375 V at 100 uA first.
* It then spans 0.375 to 0.435 V and back to 0.355 V, so both thresholds are
* read in every mismatch sample out to 3 sigma of the trip-level offset.
islow 0     ramps pwl(0 100u 7.5n 100u 7.6n 2u 757.5n 2u 757.6n -2u 1760n -2u)
cslow ramps 0     25p
xslow vdd   vss   ramps inms ibias vbp outs lr_comparator
xldsn lds   outs  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xldsp lds   outs  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
cws   outs  0     10f
.ic v(ramps)=0.345

.control
set num_threads=1
save v(rampf) v(inmf) v(outf) v(ramps) v(inms) v(outs) v(vdd) i(vmeas)
tran 10p 1760n

* edges
let half  = 0.5*v(vdd)[0]
let highf = v(outf) gt $&half
let highs = v(outs) gt $&half
let last  = length(highf) - 1
let prev  = length(highf) - 2
let edgesf = mean(abs(highf[1,$&last] - highf[0,$&prev]))*$&last
let edgess = mean(abs(highs[1,$&last] - highs[0,$&prev]))*$&last

* delay after reset
let dfast = v(rampf) - v(inmf)
meas tran tcf  when dfast=0 rise=2
meas tran tof  when v(outf)=$&half rise=1 td=150n
meas tran tff  when v(outf)=$&half fall=1

* slow crossing and thresholds
let dslow = v(ramps) - v(inms)
meas tran tcs  when dslow=0 rise=1
meas tran tos  when v(outs)=$&half rise=1
meas tran vup  find v(ramps) when v(outs)=$&half rise=1
meas tran vdn  find v(ramps) when v(outs)=$&half fall=1

* comparator supply, one 10 MHz period with a firing
meas tran iavg avg i(vmeas) from=10n to=110n

if edgesf > 2.5 & edgesf < 3.5 & tff > 116e-9 & tff < 150e-9
  let delay_ns = (tof - tcf)*1e9
  print delay_ns
else
  echo "error: fast ramp gave $&edgesf output edges or no recovery"
end
if edgess > 1.5 & edgess < 2.5
  let delay_slow_ns = (tos - tcs)*1e9
  let hyst_mv = (vup - vdn)*1e3
  print delay_slow_ns
  print hyst_mv
else
  echo "error: slow ramp gave $&edgess output edges"
end
let idd_ua = iavg*1e6
print idd_ua
.endc
.end
