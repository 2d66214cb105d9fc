* ----------------------------------------------------------------------------
* lr_comparator.spice    ramp comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt lr_comparator vdd vss inp inm ibias vbp out

* Forward-bias the pair's n-well from a 0.71 vdd divider. Short-L pfets at
* ss and 0 C need the lower |Vth| to keep the tail saturated at 1.3 V.
xrw1  vdd    well   vss  sky130_fd_pr__res_high_po w=0.35 l=200
xrw2  well   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=500

* tail, 8x the vbp line
xmt   tail   vbp    vdd  vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5  nf=4 as=17.4 ad=11.6 ps=81.74 pd=81.16

* input pair
xm1   drain1 inp    tail well sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=2 as=3.48 ad=1.74 ps=13.16 pd=6.58
xm2   drain2 inm    tail well sky130_fd_pr__pfet_01v8 w=12  l=0.15 nf=2 as=3.48 ad=1.74 ps=13.16 pd=6.58

* pair load
xm3   drain1 drain1 vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm4   drain2 drain2 vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* gain stage
* xm6 is 1.3% narrower than xm5 to centre the upper threshold on inm
xm5   mirror drain1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 as=0.218 ad=0.218 ps=2.08 pd=2.08
xm6   gain   drain2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.74 l=0.5 as=0.215 ad=0.215 ps=2.06 pd=2.06
xmp1  mirror mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmp2  gain   mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58

* level stage, 2 uA pull-down
xmp3  level  gain   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.25 as=0.29  ad=0.29  ps=2.58 pd=2.58
xm7   level  ibias  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29  ad=0.29  ps=2.58 pd=2.58

* Pull 2 uA out of drain1 while level is high. This moves the threshold
* down by the hysteresis and only then, so the upper threshold stays on inm.
xm8   drain1 level  hyst vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xm9   hyst   ibias  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29  ad=0.29  ps=2.58 pd=2.58

* output buffer
xm10  outb   level  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp4  outb   level  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm11  out    outb   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xmp5  out    outb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* met1 at about 0.1 fF/um with 0.1 fF for each via or contact
cw_tail    tail    vss  2f      $ 15 um across the tail fingers to both sources, 5 vias
cw_drain1  drain1  vss  2.5f    $ 20 um to xm3, xm5 and xm8, 5 contacts
cw_drain2  drain2  vss  2f      $ 15 um to xm4 and xm6, 4 contacts
cw_mirror  mirror  vss  1.5f    $ 12 um from the nfet row to xmp1 and xmp2
cw_gain    gain    vss  1.5f    $ 12 um from the nfet row to xmp2 and xmp3
cw_level   level   vss  2f      $ 15 um to xm8, xm10 and xmp4
cw_outb    outb    vss  0.7f    $ 5 um between the output inverters
.ends lr_comparator
