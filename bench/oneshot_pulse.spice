* oneshot_pulse.spice    reset pulse width
* ----------------------------------------------------------------------------
* oneshot_pulse.spice    reset pulse width
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}

* bias reference
iib   0     ibias 10u
rib   ibias 0     1meg
cib   ibias 0     1p
xbias vdd 0 ibias vbp vbib lr_bias

* cmp pulses of 1 ns, 20 ns, then 1 ns at 10 MHz, then held high for 100 ns
vcmp  csrc  0     pwl(0 0 100n 0 100.1n {vdd} 101n {vdd} 101.1n 0
+                     200n 0 200.1n {vdd} 220n {vdd} 220.1n 0
+                     300n 0 300.1n {vdd} 301n {vdd} 301.1n 0
+                     400n 0 400.1n {vdd} 401n {vdd} 401.1n 0
+                     500n 0 500.1n {vdd} 501n {vdd} 501.1n 0
+                     600n 0 600.1n {vdd} 700n {vdd} 700.1n 0)
rcmp  csrc  cmp   100

* one-shot and buffer on their own ammeters
vios  vdd   vddos 0
vibf  vdd   vddbf 0
xosh  vddos 0     cmp   ibias rst lr_oneshot
xbuf  vddbf 0     rst   fout  lr_buffer
cload fout  0     1p

* wire loads between the blocks, as in the converter
cwcmp cmp   0     10f
cwrst rst   0     40f

* ramp charged at full-scale input, so it reaches about 0.41 V by each pulse
xint  ramp  rst   0     lr_integrator
iramp 0     ramp  102.5u
.ic v(ramp)=0

.control
set num_threads=1
save v(vdd) v(cmp) v(rst) v(fout) v(ramp) i(vios) i(vibf)
tran 10p 720n
let vhalf = v(vdd)[0]/2
let vlow  = v(vdd)[0]*0.1
let vhigh = v(vdd)[0]*0.9

meas tran rise1  when v(rst)=$&vhalf rise=1
meas tran fall1  when v(rst)=$&vhalf fall=1
meas tran rise2  when v(rst)=$&vhalf rise=2
meas tran fall2  when v(rst)=$&vhalf fall=2
meas tran cmp1   when v(cmp)=$&vhalf rise=1
meas tran cmp2   when v(cmp)=$&vhalf rise=2
meas tran edge10 when v(fout)=$&vlow  rise=1
meas tran edge90 when v(fout)=$&vhigh rise=1
meas tran fedge90 when v(fout)=$&vhigh fall=1
meas tran fedge10 when v(fout)=$&vlow  fall=1
meas tran ios    avg i(vios) from=390n to=490n
meas tran ibf    avg i(vibf) from=390n to=490n

* with cmp held high the latch must stay clear for the hold-off
meas tran fall6  when v(rst)=$&vhalf fall=6
meas tran rise7  when v(rst)=$&vhalf rise=7

let pulse1 = (fall1 - rise1)/1n
let pulse20 = (fall2 - rise2)/1n
let delay1 = (rise1 - cmp1)/1n
let delay2 = (rise2 - cmp2)/1n
let delay = max(delay1, delay2)
let fedge = (edge90 - edge10)/1n
let fall_edge = (fedge10 - fedge90)/1n
let idd = (ios + ibf)/1u
let ios_ua = ios/1u
let ibf_ua = ibf/1u
let holdoff = (rise7 - fall6)/1n

echo "pulse_1ns_ns = $&pulse1"
echo "pulse_20ns_ns = $&pulse20"
echo "delay_ns = $&delay"
echo "fout_edge_ns = $&fedge"
echo "fout_fall_ns = $&fall_edge"
echo "idd_ua = $&idd"
echo "oneshot_ua = $&ios_ua"
echo "buffer_ua = $&ibf_ua"
echo "holdoff_ns = $&holdoff"
.endc
.end
