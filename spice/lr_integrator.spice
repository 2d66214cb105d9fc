* ----------------------------------------------------------------------------
* lr_integrator.spice    ramp capacitor array, Rz and reset switch
* ----------------------------------------------------------------------------
.subckt lr_integrator ramp rst vss

* dead-time cancellation
* The comparator sees the array plus I Rz, so each trip comes Rz C early.
xrz   ramp  top   vss   sky130_fd_pr__res_high_po_5p73 l=8.3       $ 543 ohm, splits the effective dead time evenly over the corners with the drawn cells

* capacitor array, 20 units of 1.25 pF
* 25.0 pF typical, 28.3 pF at the high corner, 21.8 pF at the low corner
xc01  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc02  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc03  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc04  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc05  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc06  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc07  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc08  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc09  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc10  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc11  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc12  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc13  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc14  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc15  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc16  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc17  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc18  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc19  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc20  top  vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

* reset switch across the array alone, 12 fingers of 7 um
xsw   top  rst vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 as=14.21 ad=12.18 ps=102.1 pd=87.48 $ 17 ohm at ss_hot with a 1.3 V gate

.ends lr_integrator
