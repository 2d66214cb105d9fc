* integrator_rz.spice    Rz of the integrator, DC through the cell with the switch on
* ----------------------------------------------------------------------------
* integrator_rz.spice    Rz of the integrator, DC through the cell with the switch on
* ----------------------------------------------------------------------------
* 50 uA into the ramp port with the switch's gate on the supply. The port
* reads Rz + Ron, so Rz is read as the drop from the port to the top plate.
vdd    vdd    0      {vdd}
xint   ramp   vdd    0   lr_integrator
irz    0      ramp   dc 50u

.control
set num_threads=1
op
let rz = (v(ramp) - v(xint.top)) / 50u
let ron = v(xint.top) / 50u
echo "rz_ohm $&rz" > integrator_rz.txt
echo "ron_ohm $&ron" >> integrator_rz.txt
.endc
.end
