* ----------------------------------------------------------------------------
* lr_converter.spice    current-to-frequency converter top
* ----------------------------------------------------------------------------
.subckt lr_converter vdd vss iin ibias vtrip fout

* leaf cells
xbias    vdd vss ibias vbp vbib            lr_bias
xmirror  vdd vss iin ramp vbib             lr_mirror
xint     ramp rst vss                      lr_integrator
xcmp     vdd vss ramp vtrip ibias vbp cmp  lr_comparator
xoneshot vdd vss cmp ibias rst             lr_oneshot
xbuffer  vdd vss rst fout                  lr_buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Mirror output to the top plate and the comparator, 150 um of met2/met3
cw_ramp   ramp   vss  30f
* Reset line from the one-shot to the switch, 200 um of met2, plus the buffer input
cw_rst    rst    vss  40f
cw_cmp    cmp    vss  10f
cw_iin    iin    vss  20f
cw_vtrip  vtrip  vss  20f
cw_ibias  ibias  vss  30f
cw_vbp    vbp    vss  20f
cw_vbib   vbib   vss  15f
cw_fout   fout   vss  20f
.ends lr_converter
