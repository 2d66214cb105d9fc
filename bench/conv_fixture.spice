* ----------------------------------------------------------------------------
* conv_fixture.spice    sources and load around the converter
* ----------------------------------------------------------------------------
.include spice/lr_converter.spice

* input current, 1 GOhm and 1 pF source impedance
iin     0        iin_src  dc 50u
rin     iin_src  0        1g
cin     iin_src  0        1p
vmeas   iin_src  iin      0

* bias reference, 1 MOhm and 1 pF source impedance
ibias   0        ibias    dc 10u
rbias   ibias    0        1meg
cbias   ibias    0        1p

* trip level through 1 kOhm
vtrip   vtrip_src 0       0.4
rtrip   vtrip_src vtrip   1k

xconv   vdd 0 iin ibias vtrip fout  lr_converter
cload   fout     0        1p
