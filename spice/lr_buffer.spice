* ----------------------------------------------------------------------------
* lr_buffer.spice    output driver for fout
* ----------------------------------------------------------------------------
.subckt lr_buffer vdd vss in out

xp1   mid    in    vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58
xn1   mid    in    vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58

xp2   out    mid   vdd    vdd sky130_fd_pr__pfet_01v8 w=28   l=0.15 as=8.12   ad=8.12   ps=56.58 pd=56.58 $ 1 ns into 1 pF at ss_hot
xn2   out    mid   vss    vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 as=2.9    ad=2.9    ps=20.58 pd=20.58

* estimated wiring
cw_mid mid    vss    3f                                                              $ 15 um of met1 along the second stage's gates, 0.1 fF/um, and its contacts
.ends lr_buffer
