* ----------------------------------------------------------------------------
* lr_comparator.spice    ramp comparator with preamplifier and hysteresis
* ----------------------------------------------------------------------------
.subckt lr_comparator vdd vss inp inm ibias vbp out

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* The pair's n-well sits on a 0.71 vdd divider, forward biased from the
* sources by up to 0.24 V at ss and 0 C. A pfet_01v8 at L of 0.2 um with its
* well on its source leaves the tail only 7 mV of margin there with the input
* at 0.45 V, and the forward bias lowers the threshold to give 72 mV.
xrw1  vdd    well   vss   sky130_fd_pr__res_high_po w=0.35 l=400
xrw2  well   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=1000
xpt   ptail  vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=80  l=0.5  nf=4 as=17.4 ad=11.6 ps=121.74 pd=81.16
xpa   prep   inp    ptail well  sky130_fd_pr__pfet_01v8 w=80  l=0.2  nf=8 as=14.5 ad=11.6 ps=102.9  pd=82.32  $ 16 um2, L of 0.2 um for matching within the headroom
xpb   prem   inm    ptail well  sky130_fd_pr__pfet_01v8 w=80  l=0.2  nf=8 as=14.5 ad=11.6 ps=102.9  pd=82.32

* load resistors, about 50 kOhm
xra   prep   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb   prem   vss    vss   sky130_fd_pr__res_high_po w=0.35 l=50

* Hysteresis: 2 uA into prem while out is high. The current is off while the
* ramp rises, so the upper threshold stays on inm and only the lower one moves.
xh1   hsrc   vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8   l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58
xh2   prem   outb   hsrc  vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* tail, 4x the vbp line
xmt   tail   vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40  l=0.5  nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* input pair, n-well on the tail
xm1   drain1 prem   tail  tail  sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xm2   drain2 prep   tail  tail  sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* pair load
xm3   drain1 drain1 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
xm4   drain2 drain2 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58

* gain stage, 1:1 copies of the load
xm5   mirror drain1 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
xm6   gain   drain2 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
xmp1  mirror mirror vdd   vdd   sky130_fd_pr__pfet_01v8 w=3   l=0.3  nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
xmp2  gain   mirror vdd   vdd   sky130_fd_pr__pfet_01v8 w=3   l=0.3  nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58

* ----------------------------------------------------------------------------
* Level stage and output buffer
* ----------------------------------------------------------------------------
xmp3  level  gain   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xm7   level  gain   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xm10  outb   level  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp4  outb   level  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm11  out    outb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp5  out    outb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* met1 at about 0.1 fF/um with 0.1 fF for each via or contact
cw_ptail   ptail   vss  4f      $ 25 um across both 8-finger pair devices and the tail, 12 vias
cw_prep    prep    vss  3.5f    $ 25 um from four drain strips to xra and the xm2 gate, 8 vias
cw_prem    prem    vss  4f      $ 30 um from four drain strips to xrb, the xm1 gate and xh2, 9 vias
cw_hsrc    hsrc    vss  0.4f    $ 2 um between xh1 and xh2
cw_tail    tail    vss  2f      $ 15 um across the tail fingers to both sources, 5 vias
cw_drain1  drain1  vss  2f      $ 15 um to xm3 and xm5, 5 contacts
cw_drain2  drain2  vss  2f      $ 15 um to xm4 and xm6, 5 contacts
cw_mirror  mirror  vss  1.5f    $ 12 um from the nfet row to xmp1 and xmp2
cw_gain    gain    vss  1.6f    $ 12 um from the nfet row to xmp2, xmp3 and xm7, 4 contacts
cw_level   level   vss  1.3f    $ 10 um to xm10 and xmp4, 3 contacts
cw_outb    outb    vss  1.7f    $ 15 um to the output inverter and back to the xh2 gate
.ends lr_comparator
