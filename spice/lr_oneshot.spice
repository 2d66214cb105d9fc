* ----------------------------------------------------------------------------
* lr_oneshot.spice    latching reset one-shot
* ----------------------------------------------------------------------------
.subckt lr_oneshot vdd vss cmp ibias rst

* ----------------------------------------------------------------------------
* PMOS bias
* ----------------------------------------------------------------------------
* four units in series, matched to the reference diode, give about 2 uA
xnr1  pbias  ibias ref1   vss sky130_fd_pr__nfet_01v8 w=5    l=2    as=1.45   ad=1.45   ps=10.58 pd=10.58
xnr2  ref1   ibias ref2   vss sky130_fd_pr__nfet_01v8 w=5    l=2    as=1.45   ad=1.45   ps=10.58 pd=10.58
xnr3  ref2   ibias ref3   vss sky130_fd_pr__nfet_01v8 w=5    l=2    as=1.45   ad=1.45   ps=10.58 pd=10.58
xnr4  ref3   ibias vss    vss sky130_fd_pr__nfet_01v8 w=5    l=2    as=1.45   ad=1.45   ps=10.58 pd=10.58
xpr   pbias  pbias vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.35 nf=2  as=1.16   ad=0.58   ps=9.16  pd=4.58

* Hold pbias to vdd with 0.5 pF. Each timer edge swings the drain of xp9 by
* about 0.6 V, and without the capacitor that edge moved pbias by 30 to
* 40 mV and the timer current by up to half, differently at each corner.
xcb   pbias  vdd   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------------
* Set/reset latch
* ----------------------------------------------------------------------------
* q is set by the cmp level while armed is high and cleared when armed
* falls. A cmp that stays high therefore cannot stretch the pulse. It sets q
* again only once armed has recovered, which also ends any start-up state.

* setb = nand(cmp, armed)
xp1   setb   cmp   vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xp2   setb   armed vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xn1   setb   cmp   stack1 vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 as=0.87   ad=0.87   ps=6.58  pd=6.58
xn2   stack1 armed vss    vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 as=0.87   ad=0.87   ps=6.58  pd=6.58

* q = nand(setb, qb)
xp3   q      setb  vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58
xp4   q      qb    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xn3   q      setb  stack2 vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xn4   stack2 qb    vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58

* qb = nand(armed, q)
xp5   qb     armed vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xp6   qb     q     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xn5   qb     armed stack3 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xn6   stack3 q     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
* drive = nand(q, ndone), so the timer ends the pulse through two gates and
* the latch is cleared afterwards, off the timing path.
xp7   drive  q     vdd    vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 as=0.87   ad=0.87   ps=6.58  pd=6.58
xp7b  drive  ndone vdd    vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 as=1.74   ad=1.74   ps=12.58 pd=12.58
xn7   drive  q     stack4 vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 as=1.74   ad=1.74   ps=12.58 pd=12.58
xn7b  stack4 ndone vss    vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 as=1.74   ad=1.74   ps=12.58 pd=12.58
xp8   rst    drive vdd    vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 as=4.64   ad=4.64   ps=32.58 pd=32.58 $ reset gate and buffer
xn8   rst    drive vss    vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 as=1.45   ad=1.45   ps=10.58 pd=10.58

* ----------------------------------------------------------------------------
* Pulse timer
* ----------------------------------------------------------------------------
* The timing capacitor is an nfet gate, not a MIM, so it follows the
* transistor corner and not the capacitor corner. Its charge up to the trip
* level is about 12% lower at ss and 0 C than at ff and 70 C, because more
* of the swing lies under the higher threshold, and that offsets the slower
* gates around it.
*
* The switch is a short-channel pfet, whose lower threshold keeps tsrc low
* enough to leave xp9 in saturation at 1.3 V. The switch and the reset
* follow qn and not drive, so the timer runs on past the trip until the
* latch has cleared.

xp15  qn     q     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xn15  qn     q     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58

xp9   tsrc   pbias vdd    vdd sky130_fd_pr__pfet_01v8 w=32   l=0.35 nf=16 as=5.22   ad=4.64   ps=41.22 pd=36.64 $ 8 x 2 um fingers, as the diode
xp10  timer  qn    tsrc   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 as=1.74   ad=1.74   ps=12.58 pd=12.58
xn9   timer  qn    vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xct   vss    timer vss    vss sky130_fd_pr__nfet_01v8 w=21.6 l=1    nf=4  as=4.698  ad=3.132  ps=34.14 pd=22.76

xp11  doneb  timer vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xn10  doneb  timer vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xp12  done   doneb vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xn11  done   doneb vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58
xp16  ndone  done  vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xn16  ndone  done  vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58

* ----------------------------------------------------------------------------
* Hold-off
* ----------------------------------------------------------------------------
* armed falls at once when the timer trips and recovers on about 0.5 uA,
* so the latch stays clear for about 30 ns. That must outlast any cmp pulse
* that is not a new ramp crossing and stay well under the shortest period.

xp13  hsrc   pbias vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.35 as=0.29   ad=0.29   ps=2.58  pd=2.58
xp14  armed  done  hsrc   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42  pd=1.42
xn12  armed  done  vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58
xch   armed  vss   sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* met1 at about 0.1 fF/um
cw_setb   setb   vss  1.5f  $ 15 um, nand to nand
cw_q      q      vss  2f    $ 20 um, latch, driver and qn gates
cw_qn     qn     vss  1f    $ 10 um to the timer switch and reset
cw_drive  drive  vss  2.5f  $ 25 um along the driver gates
cw_timer  timer  vss  2f    $ 20 um, switch drains to timing gate and inverter
cw_done   done   vss  1.5f  $ 15 um to the hold-off pair and ndone
cw_ndone  ndone  vss  1.5f  $ 15 um back to the driver
cw_armed  armed  vss  3f    $ 30 um to both nands and the hold-off cap
.ends lr_oneshot
