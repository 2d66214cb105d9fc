* integrator_reset.spice    switch, Rz and restart on the array's top plate
* ----------------------------------------------------------------------------
* integrator_reset.spice    switch, Rz and restart on the array's top plate
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}

* reset pulse, 4 ns at half supply, 200 ps edges
vrst  rsrc  0     pulse(0 {vdd} 1n 200p 200p 3.8n)
rrst  rsrc  rst   20
xdut  ramp  rst   0     lr_integrator
.ic v(xdut.top)=0.41 v(ramp)=0.41

* 410 fC after the reset, to calibrate the capacitance
ical  0     ramp  pulse(0 41u 15n 10p 10p 10n)

* Ron and Rz at 1 mA, gate at the supply. The port reads Rz + Ron, so the
* switch is read on the top plate.
xron  rdc   vdd   0     lr_integrator
iron  0     rdc   1m

* off leakage with the ramp at 0.45 V
xoff  roff  0     0     lr_integrator
voff  roff  0     0.45

.control
set num_threads=1
save v(vdd) v(ramp) v(xdut.top) v(rst) v(rdc) v(xron.top) i(voff)
op
let ron = v(xron.top)/1m
let rz = (v(rdc) - v(xron.top))/1m
let leak = -i(voff)/1n
set ron = "$&ron"
set rz = "$&rz"
set leak = "$&leak"

* restart level taken on the top plate as rst starts to fall, before the
* injection step
tran 5p 30n
let vhigh = v(vdd)[0]*0.9
meas tran tedge when v(rst)=$&vhigh fall=1
meas tran vbefore find v(xdut.top) at=$&tedge
meas tran vafter find v(xdut.top) at=14n
meas tran vcal find v(xdut.top) at=25.5n
let cap = 410f/(vcal - vafter)
let restart = vbefore/1m
let qinj = abs(vafter - vbefore)*cap/1f
let rc = $ron*cap/1n
let rzc = $rz*cap/1n

echo "restart_mv = $&restart"
echo "ron_ohm = $ron"
echo "rc_ns = $&rc"
echo "rz_ohm = $rz"
echo "rzc_ns = $&rzc"
echo "qinj_fc = $&qinj"
echo "ileak_na = $leak"
let cap_pf = cap/1p
echo "cap_pf = $&cap_pf"
.endc
.end
