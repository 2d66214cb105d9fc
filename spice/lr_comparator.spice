* ----------------------------------------------------------------------------
* lr_comparator.spice    ramp comparator with preamplifier and hysteresis
* ----------------------------------------------------------------------------
.subckt lr_comparator vdd vss inp inm ibias vbp out
* Junction areas and perimeters are those of layout/lr_comparator.py, with a
* source region shared by two devices split evenly between them. ibias drives
* no device; it stays in the port list and is drawn as an unconnected pin.

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* The pair's n-well sits on a 0.71 vdd divider, forward biased from the
* sources by up to 0.24 V at ss and 0 C. A pfet_01v8 at L of 0.2 um with its
* well on its source leaves the tail only 7 mV of margin there with the input
* at 0.45 V, and the forward bias lowers the threshold to give 72 mV.

* divider, 28 strips of 50 um: 8 from vdd and 20 to vss
xrw1a  vdd    div1   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1b  div1   div2   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1c  div2   div3   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1d  div3   div4   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1e  div4   div5   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1f  div5   div6   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1g  div6   div7   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw1h  div7   well   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2a  well   div9   vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2b  div9   div10  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2c  div10  div11  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2d  div11  div12  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2e  div12  div13  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2f  div13  div14  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2g  div14  div15  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2h  div15  div16  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2i  div16  div17  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2j  div17  div18  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2k  div18  div19  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2l  div19  div20  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2m  div20  div21  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2n  div21  div22  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2o  div22  div23  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2p  div23  div24  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2q  div24  div25  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2r  div25  div26  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2s  div26  div27  vss   sky130_fd_pr__res_high_po_0p35 l=50
xrw2t  div27  vss    vss   sky130_fd_pr__res_high_po_0p35 l=50

xpt   ptail  vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=80  l=0.5  nf=8 as=13.05 ad=11.6 ps=92.61 pd=82.32  $ 10 um fingers, the pair's and xmt's row height
xpa   prep   inp    ptail well  sky130_fd_pr__pfet_01v8 w=80  l=0.2  nf=8 as=13.05 ad=11.6 ps=92.61 pd=82.32  $ 16 um2, L of 0.2 um for matching within the headroom
xpb   prem   inm    ptail well  sky130_fd_pr__pfet_01v8 w=80  l=0.2  nf=8 as=13.05 ad=11.6 ps=92.61 pd=82.32

* load resistors, about 50 kOhm
xra   prep   vss    vss   sky130_fd_pr__res_high_po_0p35 l=50
xrb   prem   vss    vss   sky130_fd_pr__res_high_po_0p35 l=50

* Hysteresis: 2 uA into prem while out is high. The current is off while the
* ramp rises, so the upper threshold stays on inm and only the lower one moves.
xh1   hsrc   vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=6   l=0.5  nf=2 as=0.87 ad=1.74 ps=6.58 pd=13.16  $ 3 um fingers beside the second-stage pair; 2 um fingers gave 24 mV of hysteresis
xh2   prem   outb   hsrc  vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* tail, 4x the vbp line
xmt   tail   vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40  l=0.5  nf=4 as=7.25 ad=5.8 ps=51.45 pd=41.16

* input pair, n-well on the tail
xm1   drain1 prem   tail  tail  sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=4 as=2.175 ad=1.74 ps=16.45 pd=13.16  $ nf 4 for A B B A finger pairs
xm2   drain2 prep   tail  tail  sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=4 as=2.175 ad=1.74 ps=16.45 pd=13.16

* pair load
xm3   drain1 drain1 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.435 ad=0.29 ps=3.87 pd=2.58
xm4   drain2 drain2 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.435 ad=0.29 ps=3.87 pd=2.58

* gain stage, 1:1 copies of the load
xm5   mirror drain1 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6   gain   drain2 vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.7  nf=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp1  mirror mirror vdd   vdd   sky130_fd_pr__pfet_01v8 w=3   l=0.3  nf=2 as=0.6525 ad=0.435 ps=5.37 pd=3.58
xmp2  gain   mirror vdd   vdd   sky130_fd_pr__pfet_01v8 w=3   l=0.3  nf=2 as=0.6525 ad=0.435 ps=5.37 pd=3.58

* ----------------------------------------------------------------------------
* Level stage and output buffer
* ----------------------------------------------------------------------------
xmp3  level  gain   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xm7   level  gain   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xm10  outb   level  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp4  outb   level  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm11  out    outb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp5  out    outb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

.ends lr_comparator
