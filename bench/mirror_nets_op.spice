* mirror_nets_op.spice    node capacitance and gm of the mirror at 50 uA
* ----------------------------------------------------------------------------
* mirror_nets_op.spice    node capacitance and gm of the mirror at 50 uA
* ----------------------------------------------------------------------------
* Devices are read by name, so mirror_nets runs this on the schematic.
.include bench/mirror_fixture.spice

iin    0      isrc   dc 50u

.control
set num_threads=1
op

* input side: M0 on g0, M1 and M8 on iin
let gate_iin = @m.xdut.xm0.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg]
let gate_iin = gate_iin + @m.xdut.xm8.msky130_fd_pr__nfet_01v8[cgg]
let gm_m0 = @m.xdut.xm0.msky130_fd_pr__nfet_01v8[gm]

* output side: M6 and M7 on n3
let gate_n3 = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xm7.msky130_fd_pr__pfet_01v8[cgg]
let gm_m6 = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm]

* wells on vb: body and junction capacitance of M4 to M7
let body_vb = 0
foreach device xm4 xm5 xm6 xm7
  let body_vb = body_vb + @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[cbb]
  let body_vb = body_vb + @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[capbs]
  let body_vb = body_vb + @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[capbd]
end

let gate_iin_pf = gate_iin * 1e12
let gate_n3_pf = gate_n3 * 1e12
let gm_m0_us = gm_m0 * 1e6
let gm_m6_us = gm_m6 * 1e6
let body_vb_pf = body_vb * 1e12
echo "gate_iin_pf = $&gate_iin_pf"
echo "gate_n3_pf = $&gate_n3_pf"
echo "gm_m0_us = $&gm_m0_us"
echo "gm_m6_us = $&gm_m6_us"
echo "body_vb_pf = $&body_vb_pf"
.endc
.end
