* ----------------------------------------------------------------------------
* lr_mirror.spice    bulk-driven PMOS current mirror
* ----------------------------------------------------------------------------
.subckt lr_mirror vdd vss iin out vbib

* input diode and compensation
xm0  iin  g0   vss  vss sky130_fd_pr__nfet_01v8  w=100 l=5   nf=8  as=18.125 ad=14.5 ps=27.9  pd=2.32  $ L=5 for output conductance, W/L=20 keeps vdsat under 0.17 V at ss_cold
xr0  iin  g0   vss      sky130_fd_pr__res_high_po_0p35 l=1                                      $ 2 kohm, zero against the node n3 pole, peaking under 0.5 dB
xm1  n3   iin  vss  vss sky130_fd_pr__nfet_01v8  w=100 l=5   nf=8  as=18.125 ad=14.5 ps=27.9  pd=2.32  $ matched to xm0

* pmos pair, bulks on vb
xm6  n3   n3   vdd  vb  sky130_fd_pr__pfet_01v8  w=400 l=1.5 nf=40 as=60.9  ad=58    ps=32.18 pd=11.6  $ 600 um2 for matching, L=1.5 trades output conductance against headroom
xm7  out  n3   vdd  vb  sky130_fd_pr__pfet_01v8  w=400 l=1.5 nf=40 as=60.9  ad=58    ps=32.18 pd=11.6  $ matched to xm6

* ib pair
xm4  iin  vbib vdd  vb  sky130_fd_pr__pfet_01v8  w=1   l=2   nf=2  as=0.145 ad=0.29  ps=1.58  pd=3.16  $ 1/8 of the ib diode, about 0.1 uA at low input
xm5  n2   vbib vdd  vb  sky130_fd_pr__pfet_01v8  w=1   l=2   nf=2  as=0.145 ad=0.29  ps=1.58  pd=3.16  $ matched to xm4

* ib return, 0.5/8 unit fingers on islands of their own, xm3:xm2 = 3:2
* Each unit is an instance of its own, because the kit's model of a narrow
* multi-finger device differs by about 8% from the same fingers drawn apart,
* and extraction gives the fingers apart.
xm2a n2   n2   vss  vss sky130_fd_pr__nfet_01v8  w=0.5 l=8         as=0.145 ad=0.145 ps=1.58  pd=1.58  $ long so the copy holds with out near 0.2 V
xm2b n2   n2   vss  vss sky130_fd_pr__nfet_01v8  w=0.5 l=8         as=0.145 ad=0.145 ps=1.58  pd=1.58
xm3a out  n2   vss  vss sky130_fd_pr__nfet_01v8  w=0.5 l=8         as=0.145 ad=0.145 ps=1.58  pd=1.58  $ three units sink 1.5 ib, which cancels the low-current excess of xm1 and xm7
xm3b out  n2   vss  vss sky130_fd_pr__nfet_01v8  w=0.5 l=8         as=0.145 ad=0.145 ps=1.58  pd=1.58
xm3c out  n2   vss  vss sky130_fd_pr__nfet_01v8  w=0.5 l=8         as=0.145 ad=0.145 ps=1.58  pd=1.58

* bulk drive
xm8  vb   iin  vss  vss sky130_fd_pr__nfet_01v8  w=2.6 l=5         as=0.754 ad=0.754 ps=5.78  pd=5.78  $ 2.6% of xm0, same L so the ratio tracks over process
* bulk resistor, four strips in series so the layout's heads are simulated
xrb1 vdd  rb1  vss      sky130_fd_pr__res_high_po_0p35 l=29.3                                     $ 120 kohm in all, 0.35 V forward bias at 100 uA with ff, high resistors, 70 C and 1.5 V
xrb2 rb1  rb2  vss      sky130_fd_pr__res_high_po_0p35 l=29.3
xrb3 rb2  rb3  vss      sky130_fd_pr__res_high_po_0p35 l=29.3
xrb4 rb3  vb   vss      sky130_fd_pr__res_high_po_0p35 l=29.3

.ends lr_mirror
