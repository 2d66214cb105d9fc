* ----------------------------------------------------------------------------
* lr_integrator.spice    ramp capacitor array and reset switch
* ----------------------------------------------------------------------------
.subckt lr_integrator ramp rst vss

* capacitor array, 20 units of 1.25 pF
* 25.0 pF typical, 28.3 pF at the high corner, 21.8 pF at the low corner
xc01  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc02  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc03  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc04  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc05  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc06  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc07  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc08  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc09  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc10  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc11  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc12  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc13  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc14  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc15  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc16  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc17  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc18  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc19  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc20  ramp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

* reset switch, 12 fingers of 7 um
xsw   ramp rst vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 as=14.21 ad=12.18 ps=102.1 pd=87.48 $ 17 ohm at ss_hot with a 1.3 V gate

* gate strap wire load
* 12 um of met1 across the 12 fingers and 10 um to the pin at about
* 0.1 fF/um, with 12 poly heads at about 0.1 fF each
cw_rst rst vss 3.4f
.ends lr_integrator
