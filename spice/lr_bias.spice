* ----------------------------------------------------------------------------
* lr_bias.spice    reference diodes and bias lines
* ----------------------------------------------------------------------------
.subckt lr_bias vdd vss ibias vbp vbib

* nmos reference
xmn0  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=5    l=2 as=1.45  ad=1.45  ps=10.58 pd=10.58

* pmos line, 2.5 uA
xmn1  vbp   ibias vss  vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 as=0.363 ad=0.363 ps=3.08  pd=3.08
xmp1  vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58

* ib line, 1 uA diode
xmn2  vbib  ibias vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=2 as=0.145 ad=0.145 ps=1.58  pd=1.58
xmp2  vbib  vbib  vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=2 nf=16 as=1.45 ad=1.16  ps=9.8   pd=9.28  $ sixteen 0.5 um fingers, eight times the mirror ib devices, so ib is 1/8 uA
.ends lr_bias
