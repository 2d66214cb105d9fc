.. ---------------------------------------------------------------------------
.. datasheet.rst    datasheet of the lissome-ramp converter
.. ---------------------------------------------------------------------------

======================
lissome-ramp datasheet
======================

1 Description
=============

lissome-ramp is a current-to-frequency converter IP for SKY130 sensor
interfaces. It turns an input current of 2 to 100 uA into a pulse train on
fout whose frequency is linear in that current, 9.93 MHz at 100 uA at tt
(conv_sweep, section 3). It runs from a 1.3 to 1.5 V supply (1.4 V
nominal) at 0 to 70 C and is built from the sky130A devices nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1.

A bulk-driven PMOS current mirror copies the input onto a 25 pF MIM
capacitor. When the ramp on the capacitor reaches the 0.4 V trip level,
the comparator sets a latching one-shot, and the one-shot shorts the
capacitor's top plate through an NMOS switch for about 5 ns (4.97 ns at
tt, oneshot_pulse, schematic). The ramp then starts again from ground. A
resistor Rz between the ramp node and the top plate raises the ramp by
I Rz, so each trip comes Rz C early, which cancels most of the dead time
that the comparator, the one-shot and the reset take (section 3.3). The
one-shot output is buffered to fout, which drives 1 pF.

The main features are listed below.

* Input range of 2 to 100 uA, full scale of 8.39 to 10.54 MHz over the
  corners.
* Nonlinearity of 0.72% of full scale at worst, with the reset dead time
  cancelled by a resistor in the integrator, and f/I within 1.74% of its
  20 uA value down to 2 uA.
* 156 uA of supply current at 100 uA input at the typical corner, besides
  the input's copy.
* Low-voltage mirror with bulk drive and resistive compensation, 30.3 MHz
  of bandwidth at worst.
* Drawn mirror, integrator and comparator, each passing DRC, LVS and its
  own sign-off (section 8).
* Python model of the period and its jitter, within 0.11% of the
  transistor converter at 50 uA.
* Gated counter that gives a 20-bit code over gates of 2.56 us to
  10.5 ms of a 50 MHz clock, routed on sky130_fd_sc_hd in 8,763 um2 of
  core (section 9).

Each figure in the list is taken from section 3, 8 or 9, where its run and
netlist are named.

The block diagram is shown below. The top cell lr_converter holds the six
leaf cells and the estimated wire loads between them. The gated counter
lr_counter is a separate module (section 9).

::

                   vdd
                    |
   iin  -->  lr_mirror  --ramp--+-------------> lr_comparator --cmp--> lr_oneshot --rst--+--> lr_buffer --> fout (1 pF)
                    ^            |                     ^                     ^            |
                    |       lr_integrator <------------|---------------------|------------+ (reset gate)
                    |                                vtrip (0.4 V)           |
   ibias -->  lr_bias  --- Ib line to M4/M5, bias lines to comparator and one-shot ---+

   fout ------> lr_counter (toggle, 2-flop synchroniser, gate of 2^gate_log2 clk cycles) --> code[19:0], valid
   clk (50 MHz), rst_n, gate_log2[4:0] --^

The leaf cells are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - lr_mirror
     - Bulk-driven PMOS current mirror with R0 compensation and the bulk
       drive of its n-wells, drawn in layout (section 8)
   * - lr_bias
     - Reference diodes for ibias, the PMOS bias line and the Ib line of the
       mirror
   * - lr_integrator
     - 20 MIM units of 1.25 pF (25.0 pF typical), the reset switch of
       twelve 7 um nfet fingers across them, and Rz (503 ohm at tt) from the
       ramp node to their top plate
   * - lr_comparator
     - Resistor-loaded pfet preamplifier and a two-stage comparator with
       hysteresis
   * - lr_oneshot
     - NAND latch with a hold-off and a gate-capacitor timer of about 5 ns
   * - lr_buffer
     - Two inverters that drive fout

2 Pins
======

The ports of lr_converter are listed below with the source or load that
the converter testbenches place on them (``bench/conv_fixture.spice``).

.. list-table::
   :header-rows: 1
   :widths: 10 12 28 50

   * - Port
     - Direction
     - Level
     - Testbench source or load
   * - vdd
     - supply
     - 1.3 to 1.5 V
     - Ideal voltage source, ramped from 0 V in 1 us in conv_start
   * - vss
     - ground
     - 0 V
     -
   * - iin
     - input
     - 2 to 100 uA into the pin
     - Current source with 1 GOhm and 1 pF in parallel, measured through a
       0 V source at the pin
   * - ibias
     - input
     - 10 uA into the pin
     - Current source with 1 MOhm and 1 pF in parallel
   * - vtrip
     - input
     - 0.4 V
     - Voltage source through 1 kOhm
   * - fout
     - output
     - CMOS pulse of about 5 ns
     - 1 pF

3 Electrical characteristics
============================

3.1 Operating conditions
------------------------

The converter is specified for the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.3
     - 1.4
     - 1.5
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Input current, iin
     - 2
     -
     - 100
     - uA
   * - Bias current, ibias
     -
     - 10
     -
     - uA
   * - Trip level, vtrip
     -
     - 0.4
     -
     - V
   * - Load on fout
     -
     - 1
     -
     - pF

The figures of this datasheet are given at the five corners below unless a
row says otherwise. The corners pair slow transistors with high resistors
and capacitors and fast transistors with low ones. ss_cold_lowrc adds the
mirror's least headroom, since the bulk resistor sets its wells' forward
bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.4
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.3
     - 0
     - high
   * - ss_cold_lowrc
     - ss
     - 1.3
     - 0
     - low
   * - ss_hot
     - ss
     - 1.3
     - 70
     - high
   * - ff_hot
     - ff
     - 1.5
     - 70
     - low

The other crossings that the ranges allow are run once by ``make crossings``
outside the sign-off, and all rows hold there (design note, section Range
crossings).

3.2 Characteristics
-------------------

The table below gives all rows of the specification. Each figure comes
from one run of ``signoff run signoff/lissome_ramp.toml``, named by its
bench. Typ is the tt corner, and min and max are taken over the five
corners unless the conditions say otherwise. In the mirror and converter
benches the mirror, the integrator and the comparator are the netlists
extracted from their layouts (capacitance only), and the bias cell, the
one-shot and the buffer are schematics with estimated wire loads. For the
mismatch row, typ is the worst tt sample.

.. list-table::
   :header-rows: 1
   :widths: 17 21 7 7 7 10 12 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Bench
     - Netlist
   * - Mirror copy error, %
     - 5 to 100 uA, output held at 0.2 V
     - 1.23
     - 1.23
     - 4.21
     - at most 10
     - mirror_dc
     - extracted mirror
   * - Mirror gain flatness, %
     - Iout/Iin against its 50 uA value, 5 to 100 uA
     - 0.36
     - 0.36
     - 1.13
     - at most 1.5
     - mirror_dc
     - extracted mirror
   * - Mirror bandwidth, MHz
     - Current gain at 50 uA, -3 dB
     - 30.3
     - 35.7
     - 37.5
     - at least 20, stretch goal 40
     - mirror_ac
     - extracted mirror
   * - Mirror peaking, dB
     - Current gain at 50 uA
     - 0.07
     - 0.13
     - 0.30
     - at most 1
     - mirror_ac
     - extracted mirror
   * - Pulses counted at each input
     - 2 to 100 uA, fewest at any input
     - 3
     - 3
     - 4
     - at least 3
     - conv_sweep
     - transistors, extracted mirror, integrator and comparator
   * - Full-scale frequency, MHz
     - 100 uA
     - 8.39
     - 9.48
     - 10.54
     - 7 to 13
     - conv_sweep
     - transistors, extracted mirror, integrator and comparator
   * - Nonlinearity, % FS
     - Least-squares line, 15 inputs evenly spaced from 2 to 100 uA
     - 0.11
     - 0.34
     - 0.72
     - at most 2.5
     - conv_sweep
     - transistors, extracted mirror, integrator and comparator
   * - f/I deviation, %
     - Against its 20 uA value, 2 to 20 uA
     - 0.03
     - 0.64
     - 1.74
     - at most 10
     - conv_sweep
     - transistors, extracted mirror, integrator and comparator
   * - f/I deviation in mismatch, %
     - As above, 20 samples at each of tt, ss_cold, ss_hot and ff_hot
     - 0.07
     - 2.18
     - 3.39
     - at most 10
     - conv_low
     - transistors, extracted mirror, integrator and comparator
   * - Supply sensitivity, %
     - Span of f at 50 uA over 1.3, 1.4 and 1.5 V against f at 1.4 V, at
       0 and 70 C
     - 1.05
     - 2.24 (0 C)
     - 2.57
     - at most 3
     - conv_supply
     - transistors, extracted mirror, integrator and comparator
   * - Supply current, uA
     - 100 uA input, less the input's copy, tt only
     -
     - 156
     -
     - at most 200
     - conv_power
     - transistors, extracted mirror, integrator and comparator
   * - Start-up pulses
     - In 3 us after a 1 us supply ramp, capacitor at 0 V or at vdd
     - 12
     - 14
     - 15
     - at least 5
     - conv_start
     - transistors, extracted mirror, integrator and comparator
   * - Counter failures
     - Codes against the pulses of their gate on the model's pulse trains,
       and the reset test
     -
     - 0
     -
     - at most 0
     - counter_bench
     - counter RTL in Icarus
   * - Counter slack at ss_n40C_1v28, ns
     - Worst of setup and hold at 50 MHz, 5% derate
     -
     - 0.422
     -
     - at least 0
     - counter_flow
     - routed counter, extracted parasitics
   * - Counter slack at ff_n40C_1v56, ns
     - Worst of setup and hold at 50 MHz, 5% derate
     -
     - 0.196
     -
     - at least 0
     - counter_flow
     - routed counter, extracted parasitics
   * - Counter routing violations
     - Routing DRC, antenna and KLayout DRC
     -
     - 0
     -
     - at most 0
     - counter_flow
     - routed counter
   * - Counter code error, counts
     - 100 uA, gate of 2^7 cycles, code against the fout pulses in its gate
     - 0
     - 0
     - 0
     - at most 1
     - conv_counter
     - transistors, extracted mirror, integrator and comparator, counter RTL
   * - Model against transistors, %
     - abs(f model / f transistors - 1) at 50 uA
     - 0.09
     - 0.09
     - 0.11
     - at most 2
     - model
     - model, against transistors, extracted mirror, integrator and comparator
   * - Period jitter, % of period
     - 10 uA, estimate from .noise densities
     - 0.047
     - 0.050
     - 0.055
     - stretch goal at most 0.3
     - model
     - model, on .noise of the extracted mirror and comparator

The row oscillates_typical, the same pulse count at tt alone, gives 3. The
worst f/I deviation in mismatch is sample 17 at ff_hot, and the worst supply
sensitivity is at ss_cold_lowrc and 0 C. The supply sensitivity bench sets
the supply and temperature itself, and ss_cold and ss_hot therefore give
the same figures. The mismatch row does not run ss_cold_lowrc. The spread of
full scale over mismatch is given in section 3.4 and the drift over
temperature in section 3.5.

3.3 Dead-time cancellation
--------------------------

Each period loses a raw dead time Td to the comparator delay, the one-shot
and the reset. A res_high_po resistor Rz sits between the ramp node and the
array's top plate, and the reset switch shorts the array alone. The
comparator sees the array voltage plus I Rz, so the period becomes

::

   T = C (Vtrip - I Rz) / I + Td = C Vtrip / I + (Td - Rz C)

and only the effective dead time Td - Rz C bends the transfer. Rz C follows
the resistor and capacitor corners while Td follows the transistors, so Rz
is chosen to split the effective dead time evenly between its extremes. The
table below gives the figures at each corner, from the CI run of
section 10 with the mirror, the integrator and the comparator extracted.
Rz and Rz C come from integrator_reset (``make blocks``), the effective dead
time from conv_sweep (intercept of the period against 1 / I over 51 to
100 uA), and the raw dead time is their sum.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Rz, ohm
     - 543
     - 609
     - 458
     - 629
     - 475
   * - Rz C, ns
     - 14.07
     - 17.65
     - 10.55
     - 18.23
     - 10.94
   * - Raw dead time, ns
     - 12.00
     - 15.00
     - 15.25
     - 13.60
     - 11.28
   * - Effective dead time, ns
     - -2.07
     - -2.64
     - 4.70
     - -4.64
     - 0.34
   * - Nonlinearity, % FS
     - 0.34
     - 0.38
     - 0.72
     - 0.65
     - 0.11

The plan allows 4 ns of effective dead time, and ss_cold_lowrc and ss_hot
exceed it by about 0.7 ns. Rz was re-centred to 543 ohm for the drawn
cells, since the drawn comparator adds 1.6 ns of delay. No single value of
Rz meets the budget, since Rz C spreads from 0.75 to 1.30 times its tt
value over the RC corners, and the figure stands in the pending list
(section 10.2). During a reset the ramp node sits at I (Rz + Ron), 47 to
68 mV at 100 uA, far under the comparator's lower threshold, and the array
is left within 0.76 mV of ground (conv_reset, ``make blocks``).

3.4 Spread over mismatch
------------------------

Full scale and two lower inputs are run in 20 mismatch samples at ss_cold
and ff_hot by ``make spread``, which runs ``signoff sim
signoff/lissome_ramp.toml conv_spread --corner ss_cold,ff_hot --samples
20`` with signoff's fixed seeds (extracted mirror, other blocks schematic).
The frequency over the samples is given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input, uA
     - Mean, MHz
     - Sigma, % of mean
     - Least, MHz
     - Largest, MHz
   * - ss_cold
     - 100
     - 8.747
     - 1.12
     - 8.551
     - 8.967
   * - ss_cold
     - 50
     - 4.325
     - 1.09
     - 4.234
     - 4.428
   * - ss_cold
     - 20
     - 1.722
     - 1.13
     - 1.686
     - 1.764
   * - ff_hot
     - 100
     - 11.124
     - 1.11
     - 10.874
     - 11.377
   * - ff_hot
     - 50
     - 5.570
     - 1.09
     - 5.454
     - 5.693
   * - ff_hot
     - 20
     - 2.245
     - 1.14
     - 2.198
     - 2.295

The same runs split each period into the trip level at the comparator's
input, the ramp slope on the array's top plate, Rz C, the one-shot's pulse
and the switch's restart. The share of the period's variance that each
term carries is given in the table below, in % for the comparator, the
mirror, the one-shot, Rz and the restart.

.. list-table::
   :header-rows: 1

   * - Input
     - ss_cold
     - ff_hot
   * - 100 uA
     - 60, 24, 11, 4, 1
     - 68, 19, 9, 3, 1
   * - 50 uA
     - 59, 36, 2, 3, 0
     - 71, 27, 1, 2, 0
   * - 20 uA
     - 55, 44, 0, 1, 0
     - 67, 33, -1, 1, 0

The comparator's input offset leads, with a trip level that spreads by 3.4
to 4.0 mV. The mirror's copy is second, since the MIM array's own mismatch
is about 0.004% of its capacitance. With Rz bypassed in the same samples
the sigma at 100 uA is 0.98% at ss_cold and 0.99% at ff_hot. The period
spreads by 1.28 ns with Rz and 1.26 ns without it at ss_cold and 100 uA,
and the share in % grows mostly because the period is shorter by Rz C.

3.5 Gain drift over temperature
-------------------------------

The gain drift is (f70 - f0) / (f27 x 70 C), from conv_sweep at 0, 27 and
70 C with the supply at 1.4 V, run by the commands of ``make drift``
(extracted mirror, other blocks schematic). ss and ff carry the high and low
resistors and capacitors of ss_cold and ff_hot. f at 50 uA is read on the
line between the 44 and 51 uA points. The drift is given in the table
below, in ppm/C.

.. list-table::
   :header-rows: 1

   * - Process
     - 2 uA
     - 50 uA
     - 100 uA
   * - tt
     - 307
     - 214
     - 239
   * - ss, high R and C
     - 317
     - 244
     - 288
   * - ff, low R and C
     - 317
     - 181
     - 184

At tt the drift is split by the model, fed by the model bench at each
temperature (``make drift-causes``). Each cause's part is its change of the
period from 0 to 70 C over the period at 27 C and 70 C, and the ramp time is
split into the trip level, the ramp's capacitance and the mirror's copy
gain. The split is given in the table below, in ppm/C. The model agrees with
the transistors within 4 ppm/C.

.. list-table::
   :header-rows: 1

   * - Cause
     - 2 uA
     - 50 uA
     - 100 uA
   * - Mirror copy gain
     - +325.5
     - +167.7
     - +150.7
   * - Rz C
     - +1.1
     - +28.6
     - +57.7
   * - Comparator delay
     - +2.7
     - +19.9
     - +22.1
   * - Raw dead time
     - -1.1
     - +13.8
     - +20.5
   * - Trip level
     - -8.9
     - -8.9
     - -9.0
   * - Ramp capacitance
     - -8.4
     - -7.3
     - -7.6
   * - Model, total
     - 311.0
     - 214.1
     - 234.8
   * - Transistors
     - 307.4
     - 213.6
     - 238.9

The mirror's copy gain rises by 1.0 to 2.3% from 0 to 70 C. Rz C grows by
0.41 ns with the resistor's temperature coefficient, while the raw dead time
and the comparator delay each fall by 0.15 to 0.28 ns, and all three shorten
the period at high input. The PDK's MIM model has no temperature
coefficient, so the array adds no drift of its own. Only tt was split by
cause.

4 Current mirror
================

The mirror follows Figure 9 of "A New Low Voltage P-MOS Bulk Driven Current
Mirror Circuit" (Dugaya and Kumre, section 3.3), resized for SKY130 and a
1.3 to 1.5 V supply. An nfet diode (M0) takes the input, and its copy (M1)
feeds a pfet pair (M6, M7) whose output charges the ramp. The wells of the
pfets sit on a node vb below vdd. A small nfet (M8) copies 2.6% of the input
into a 120 kOhm res_high_po resistor from vdd to vb, which forward biases
the wells in proportion to the input. Long pfet_01v8 devices have a
threshold near 0.95 V, which leaves too little headroom at 1.3 V, and the
forward bias lowers it. R0, about 2 kOhm of res_high_po between the input
diode's drain and gate, places a zero against the pole of the pfet gate
node (n3).
The sizes and the reason for each change from the published circuit are
given in the design note, section Changes from the published mirror.

The mirror's rows are listed below at each corner (``signoff run
signoff/lissome_ramp.toml``, benches mirror_dc and mirror_ac, extracted
mirror).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
     - Limit
   * - Copy error, %
     - 1.27
     - 3.45
     - 4.25
     - 1.58
     - 1.01
     - at most 10
   * - Gain flatness, %
     - 0.16
     - 0.46
     - 1.12
     - 0.30
     - 0.84
     - at most 1.5
   * - Bandwidth, MHz
     - 35.3
     - 37.1
     - 31.5
     - 32.8
     - 30.0
     - at least 20
   * - Peaking, dB
     - 0.13
     - 0.29
     - 0.07
     - 0.14
     - 0.10
     - at most 1

The forward bias of the wells at 100 uA is at most 0.306 V over the corners
(ss_hot) and 0.344 V at ff transistors with high resistors, 70 C and 1.5 V
(mirror_dc, extracted mirror, the latter from ``make crossings``). Both stay
under the 0.35 V bound set by the estimated PNP current of the
source-to-well junctions (design note, section Well forward bias at 70 C).

The current gain at 50 uA is plotted below for the extracted mirror (solid)
and the schematic (dashed). The plot comes from ``signoff sim
signoff/lissome_ramp.toml mirror_ac`` over the five corners, run with and
without ``--schematic`` (``make plots``).

.. image:: mirror_gain.png

The stretch goal of 40 MHz is missed at all five corners. The extracted
mirror gives 30.0 to 37.1 MHz and its schematic 32.9 to 40.0 MHz (mirror_ac
with ``--schematic``). The layout loses 2.8 to 3.0 MHz to wiring spread over
iin, n3 and vb, and the 0.3 pF of n-well on vb accounts for 0.6 MHz of it
(``make mirror-nets``, design note, section Extracted figures).

5 Transfer function and model
=============================

5.1 Transfer
------------

Each period charges the ramp node from 0 V to the comparator's rising
threshold Vth and then loses the comparator delay and the reset. With C(V)
the capacitance of the whole ramp node and Iout(I, V) the mirror's output
at input I and ramp level V, the model (``lissome_ramp/model.py``) takes

::

   Q  = integral of C(V) dV from 0 to Vth
   tr = integral of C(V) / Iout(I, V) dV from 0 to Vth
   s  = Iout(I, Vth) / C(Vth)
   T  = tr + tc(s) + td(I) - Rz Ctop
   f  = 1 / T

where tc(s) is the comparator delay at the ramp slope s and td is the raw
reset dead time at input I, read on the array's top plate. Rz lies between
the ramp port and the top plate, so on a ramp the port, which the
comparator sees, stands Rz Ctop s over the top plate and the comparator
trips Rz Ctop early, Ctop being the array's capacitance behind Rz. Q is
taken to the rising threshold alone, because the hysteresis only lowers the
falling threshold. The net of tc, td and -Rz Ctop bends the transfer, and
its residual from a straight line is close to (I (tc + td - Rz Ctop) / Q) / 6
of full scale.

The transfer at tt is plotted below from a conv_sweep run at tt (``make
plot``, and ``make plots`` from its own tt run), on transistors with the
extracted mirror and the other blocks as schematics. It runs from 0.196 MHz
at 2 uA to 9.93 MHz at 100 uA.

.. image:: i_to_f_tt.png

The transistor transfer at each corner is plotted below with its residual
from the least-squares line in % of each corner's full scale. Both come from
one ``signoff sim signoff/lissome_ramp.toml conv_sweep`` run over the five
corners at its 15 inputs evenly spaced from 2 to 100 uA (``make plots``, transistors, extracted mirror, other blocks schematic).

.. image:: i_to_f_corners.png

.. image:: nonlinearity_residual.png

5.2 Block runs
--------------

Each model parameter is read from a block run at the same corner. The runs
are made by the command bench ``model`` (``lissome_ramp/model_bench.py``)
with the mirror, the integrator and the comparator extracted and the other
blocks as schematics, and their decks are in ``bench/model/``. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 17 43 40

   * - Deck
     - Circuit
     - Parameter
   * - reset_loop
     - The converter's loop with the mirror and lr_bias fed as in the
       converter benches, at 0.5, 2, 5, 10, 20, 35, 50, 75 and 100 uA, the
       wire loads of lr_converter and conv_sweep's step
     - Vth from the 0.5 uA ramp, the delay tc on the ramp port against the
       slope on the second trip, and the raw dead time td on the array's top
       plate against the measured pin current, from the first cmp edge to
       the point where the line of the next ramp crosses 0 V
   * - integrator_rz
     - lr_integrator with its switch on, 50 uA into the port (DC)
     - Rz, from the drop between port and top plate
   * - ramp_current
     - Mirror, lr_bias and integrator with the ramp held at 13 levels from
       0 to 0.44 V, input swept from 0.1 to 110 uA (DC)
     - Iout(I, V)
   * - ramp_cap
     - The same with the comparator attached, 12 levels from 0 to 0.4 V at
       2, 10, 50 and 100 uA, the top plate probed
     - C(V) and Ctop, from the admittance at I / 10 pC, near the inverse
       ramp time, split at Rz
   * - mirror_noise
     - The ramp_current circuit with the ramp held at 0.2 V, at 2, 10, 50
       and 100 uA, from 1 Hz (.noise)
     - Output current noise density of the mirror
   * - comparator_noise
     - Comparator with its input 10 mV under Vth, from 1 Hz (.noise)
     - Input-referred noise density, and the band the comparator follows
   * - converter
     - lr_converter in the conv_sweep fixture at 2, 10, 50 and 100 uA,
       with conv_sweep's run length and step
     - The transistor frequencies that the model is judged against

Near 1/tr the port's admittance is not a pure capacitance, since Rz lies in
series with the array (w Rz Ctop is 0.78 at 10 MHz). C is read with the top
plate probed: the current into the array is (Vport - Vtop) / Rz, which gives
Ctop, and the rest of the port current gives the port's own capacitance;
C is their sum. Between the runs, the delay is interpolated in log slope and
held at its end values outside them. The dead time is interpolated in 1/I
and continued as a line in 1/I under 2 uA, the lowest current of its runs.
The reasons for each run are given in the design note, section Model of
errors and noise.

5.3 Parameters and agreement
----------------------------

The model bench prints the parameters below at 50 uA, in the CI run of
section 10. C is Q / Vth, the mean
capacitance of the ramp node up to the trip, and Ctop the array behind Rz.
Gain and offset are the least-squares line of Q / tr against the input from
5 to 100 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth, V
     - Q, pC
     - C, pF
     - Ctop, pF
     - Rz, ohm
     - Rz Ctop, ns
     - Gain
     - Offset, nA
     - tc, ns
     - td, ns
   * - tt
     - 0.3990
     - 10.54
     - 26.42
     - 25.93
     - 542.9
     - 14.08
     - 0.9876
     - 64.8
     - 8.21
     - 5.52
   * - ss_cold
     - 0.3987
     - 11.76
     - 29.49
     - 28.99
     - 609.0
     - 17.65
     - 0.9659
     - 167.6
     - 9.94
     - 6.24
   * - ss_cold_lowrc
     - 0.3983
     - 9.38
     - 23.55
     - 23.05
     - 457.9
     - 10.55
     - 0.9581
     - 361.8
     - 9.27
     - 6.25
   * - ss_hot
     - 0.3988
     - 11.77
     - 29.51
     - 28.99
     - 629.3
     - 18.24
     - 0.9844
     - 118.9
     - 9.51
     - 5.47
   * - ff_hot
     - 0.3995
     - 9.40
     - 23.53
     - 23.04
     - 474.9
     - 10.94
     - 0.9990
     - 164.1
     - 7.01
     - 5.60

The model is judged against the transistor converter in the table below,
from the same runs. The transistor figure is the converter with the
three drawn cells extracted and the other blocks as schematics, at the pin current
measured in its run (49.999 uA at 50 uA). The limit of 2% applies at
50 uA (row model_agreement); the errors at 2, 10 and 100 uA are printed by
the same bench and judged by no row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 50 uA, MHz
     - Transistors, 50 uA, MHz
     - Error, 50 uA, %
     - Error, 2 uA, %
     - Error, 10 uA, %
     - Error, 100 uA, %
   * - tt
     - 4.6985
     - 4.6944
     - +0.09
     - +0.50
     - +0.15
     - +0.14
   * - ss_cold
     - 4.1538
     - 4.1496
     - +0.10
     - +0.38
     - +0.15
     - +0.16
   * - ss_cold_lowrc
     - 5.0378
     - 5.0334
     - +0.09
     - +0.39
     - +0.13
     - +0.09
   * - ss_hot
     - 4.2532
     - 4.2487
     - +0.11
     - +0.40
     - +0.15
     - +0.17
   * - ff_hot
     - 5.2863
     - 5.2809
     - +0.10
     - +0.69
     - +0.12
     - +0.12

The model reads fast at every corner and input. At 2 uA the error reaches
0.38 to 0.69%: the mirror delivers less than its DC table in the first
0.1 V of each ramp, while it recovers from the reset, and the model counts
that part of the ramp from the DC table as well as through the dead time's
restart line (design note, section Model of errors and noise). The
remaining +0.09 to +0.11% at 50 uA has not been traced.

The row is guarded by a planted fault (``tests/faults/cmp_wire_in_pf.patch``)
that types the wire load on cmp in lr_converter as 10 pF instead of 10 fF.
Only the transistor converter sees that load. With the patch applied by
hand to a copy at tt, the model bench reads an error of 17.0% at 50 uA.

5.4 Step response
-----------------

After a step of the input, the first period holds the charge that the
mirror's gate nodes give up or take, about 1 pC, and the periods after it
return to within 0.2% of the steady period in at most six periods. The
figures below come from ``make step``, which runs ``signoff sim
signoff/lissome_ramp.toml conv_step`` at each corner on transistors, with
the mirror extracted and the other cells as schematics. The input steps
between 100 and 2 uA in 10 ns, and each step starts as the comparator
trips, which puts the whole transient into the first period after it. Each
period is given as its error against the steady period at the new input.
The settling is the number of periods after the step until every later
period lies within 0.2% of the steady one.

The step response at every corner is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - 100 to 2 uA, first period, %
     - -9.98
     - -6.90
     - -11.97
     - -9.41
     - -13.96
   * - 100 to 2 uA, second period, %
     - -0.00
     - +0.06
     - -0.07
     - +0.03
     - +0.10
   * - 100 to 2 uA, settling, periods
     - 1
     - 1
     - 1
     - 1
     - 1
   * - 2 to 100 uA, first period, %
     - +12.17
     - +11.21
     - +14.20
     - +11.99
     - +16.38
   * - 2 to 100 uA, second period, %
     - -0.53
     - +0.88
     - +0.61
     - -0.31
     - -0.59
   * - 2 to 100 uA, settling, periods
     - 6
     - 5
     - 4
     - 4
     - 6

A step inside a ramp puts the transient into the ramp under way. With the
step half a nominal period after the trip at ff_hot (``conv_step`` with
``--at step_phase=0.5``), the first whole period is off by +0.28% after the
step down and by -0.70% after the step up. The tail after a step up follows
the wells' bias node vb, which settles through the 120 kOhm bulk resistor
in about 0.3 us. A pulse count over a gate sees each step as about 0.1 of a
count. The causes are traced in the design note, section Step response.

6 Period jitter
===============

The period jitter is an estimate from .noise densities, since ngspice has
no periodic noise analysis and its devices are silent in transient. No
jitter figure has been taken from a transient run. The model combines two
terms in quadrature:

* the mirror's output current noise integrated over one ramp of length tr,
  sigma_Q^2 = integral of S_I(f) (sin(pi f tr) / (pi f))^2 df from 100 Hz
  up, with S_I the one-sided density, which enters as sigma_Q / (Q / tr),
* the comparator's rms input noise vn over the ramp slope s at the trip,

so sigma_T^2 = (sigma_Q / (Q / tr))^2 + (vn / s)^2. The lower bound of
100 Hz is the inverse of the longest gate time of the dynamic-range record
(section 7.2), since slower drift is not period jitter.

vn is the comparator's input-referred density integrated from 100 Hz over
the band that the comparator follows. The band is the -3 dB frequency of
the comparator's own small-signal response in its noise run, from its input
to the second stage's loads (the run's output density over its
input-referred density). Above it the input reaches the decision
attenuated. The earlier figure, the output noise across the second stage's
loads integrated to 10 GHz and referred to the input, held about two thirds
of its power above 100 MHz; it is still printed as an upper bound.

The estimate at 10 uA is listed below (runs of section 5.3, model figures
from .noise of the extracted mirror and comparator). The last
two columns are the share of the poly resistors in the noise power at
1 MHz (the mirror's at 10 uA), which the model bench prints and requires to
be above zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Jitter at 10 uA, % of period
     - Upper bound, % of period
     - Band, MHz
     - vn, uV rms
     - vn to 10 GHz, uV rms
     - Resistor share, mirror, %
     - Resistor share, comparator, %
   * - tt
     - 0.050
     - 0.073
     - 57.3
     - 153
     - 262
     - 7.7
     - 9.4
   * - ss_cold
     - 0.047
     - 0.067
     - 50.6
     - 143
     - 236
     - 8.9
     - 9.8
   * - ss_cold_lowrc
     - 0.052
     - 0.077
     - 55.5
     - 162
     - 279
     - 7.1
     - 11.3
   * - ss_hot
     - 0.051
     - 0.076
     - 49.0
     - 160
     - 274
     - 7.6
     - 9.8
   * - ff_hot
     - 0.055
     - 0.085
     - 60.4
     - 172
     - 312
     - 6.4
     - 9.5

The estimate meets the 0.3% stretch goal at all corners, and so does the
upper bound. In earlier runs with the schematic comparator, the
comparator term was the larger at each corner at 10 uA, 0.043 to 0.055% of
the period against the mirror's 0.031 to 0.034% (evaluated separately on
the parameter files of those runs). That split was not recomputed for the
drawn comparator.

7 Long records
==============

The two records below are model figures, computed by
``lissome_ramp/records.py`` from the parameter files of ``make model``. No
transistor run stands behind them beyond the agreement at 50 uA of
section 5.3.

7.1 Linearity
-------------

``make linearity`` evaluates the model at 1000 evenly spaced inputs from 2
to 100 uA at each corner and writes ``doc/records/linearity.txt``. Its
figures are listed below (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale, MHz
     - Nonlinearity, % FS
     - f/I deviation, 2 to 20 uA, %
   * - tt
     - 9.944
     - 0.40
     - 0.66
   * - ss_cold
     - 8.755
     - 0.42
     - 0.37
   * - ss_cold_lowrc
     - 10.383
     - 0.76
     - 1.14
   * - ss_hot
     - 9.040
     - 0.70
     - 0.26
   * - ff_hot
     - 11.124
     - 0.15
     - 1.84

All corners stay within the specification's 2.5% of nonlinearity and 10%
of f/I deviation, and within the 1% of nonlinearity that the dead-time
cancellation is budgeted for. The nonlinearity row itself is judged on
transistors at the 15 evenly spaced inputs of conv_sweep (0.14 to 0.71%
in the runs behind this record, 0.11 to 0.72% in section 3 with the three
cells drawn), which the model's 1000 points exceed by 0.01 to 0.07% of full
scale. The f/I deviation of the record exceeds the transistors' at tt and
ff_hot (0.66% and 1.84% against 0.27% and 1.13%), because the model reads
0.44 to 0.72% fast at 2 uA in the runs behind this record (section 5.3
gives 0.38 to 0.69% with the three cells drawn). The residual curves are plotted
below (``make linearity``, model).

.. image:: model_residual.png

7.2 Dynamic range
-----------------

The record takes the rms input error of one gate's pulse count at 40
inputs from 2 to 100 uA and gives the range as 20 log10 of the 98 uA span
over the worst of those errors. A count over a gate Tg has three errors:

* quantisation, 1 / sqrt(12) count,
* the comparator's noise vn at each trip (section 6), new at each trip, so
  the trips' errors add as a random walk: sqrt(N) vn / s over N periods,
* slow noise shared by neighbouring periods, which moves the rate itself:
  the mirror's output current averaged over the gate, sigma_I^2 = integral
  of S_I(f) sinc^2(pi f Tg) df with sinc(x) = sin(x) / x, which costs
  Tg (df/dIbar) sigma_I counts, and the comparator's noise above its white
  floor (its flicker) through the same window, a slow error of the trip
  level that costs Tg (f^2 / s) sigma_v counts.

Both integrals start at 1 Hz, the low end of the noise runs: drift slower
than a record of 1 s is an offset, not a gate's error. A white density
through the window gives the random walk of independent ramps, but 1/f
noise does not average away over a longer gate, which a random walk of
independent period errors, the treatment used before, assumed. vn is
counted whole at each trip and its flicker share again through the window,
so the comparator is, if anything, counted high.

The figures below are from ``python3 -m lissome_ramp.records dynamic-range
build/records/dynamic_range.txt`` on the parameter files of the runs of
section 5.3 (model), with tt as typical and the worst corner named.

.. list-table::
   :header-rows: 1

   * - Gate time
     - Full-scale count, tt
     - Resolution, tt, nA
     - Resolution, worst, nA
     - Range, tt, dB
     - Range, worst, dB
   * - 10 us
     - 99
     - 295.1
     - 335.4 (ss_cold)
     - 50.42
     - 49.31 (ss_cold)
   * - 100 us
     - 994
     - 29.84
     - 33.57 (ss_cold)
     - 70.33
     - 69.31 (ss_cold)
   * - 1 ms
     - 9944
     - 7.088
     - 7.861 (ss_cold_lowrc)
     - 82.81
     - 81.91 (ss_cold_lowrc)
   * - 10 ms
     - 99437
     - 4.759
     - 5.322 (ss_cold_lowrc)
     - 86.27
     - 85.30 (ss_cold_lowrc)

From 1 ms up the slow noise sets the resolution. Through a 10 ms gate the
mirror's current noise leaves about 3.2 nA rms at 100 uA and the
comparator's flicker about 14 uV of trip level, which is 3.4 nA at 100 uA,
so the resolution improves only slowly past 1 ms. With the random walk of
whole-period jitter, the same parameter files give 0.34 nA at 10 ms and
2.96 nA at 1 ms at tt.

The same record gives the lowest input from which f/I stays within 10% of
its 20 uA value all the way up to 20 uA. It is 0.312 uA at tt, 0.312 uA at
ss_cold, 0.288 uA at ss_cold_lowrc, 0.304 uA at ss_hot and 0.285 uA at
ff_hot (model). These inputs lie under the specified 2 uA and under the
lowest current of the dead-time runs. The figure therefore rests on the
dead time continued in 1/I, on the delay held at its value for the slowest
ramp run and on C(V) held at its 2 uA value. No transistor run has been made
below 2 uA to check it.

8 Layout
========

The mirror, the integrator and the comparator are drawn, each by a short
klayout.db script of its own on a small module of shared shapes
(``layout/``, ``make layout``). Each cell has its pins on its edge and a
boundary, so that a top-level assembly can connect it. The table below
lists the drawn cells with their extracted wiring capacitance (Magic,
capacitance only), from their own configurations in the CI run of
section 10.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size, um
     - Area, um2
     - Wiring, fF
     - Pins
   * - lr_mirror
     - 121.29 x 69.80
     - 8,466
     - 739
     - vss, iin, out on the bottom edge; vdd, vbib on the top edge (met3)
   * - lr_integrator
     - 115.51 x 129.78
     - 14,991
     - 1,185
     - ramp (met1), rst (met2), vss (met3) on the right edge
   * - lr_comparator
     - 51.94 x 57.50
     - 2,986
     - 179
     - inp, inm, vbp, out, ibias on the right edge; vdd on the top and vss
       on the bottom edge

.. image:: lr_mirror_layout.png

The mirror's pairs are common centroid. M6/M7 and M4/M5 are each
cross-coupled over two rows of one n-well, M0/M1 are finger pairs
A B B A A B B A, M3:M2 is three and two equal units, and M8 stands beside
M0 in its row. One p-tap ring on vss round the wells collects the current of
the forward-biased source junctions.

.. image:: lr_integrator_layout.png

The integrator's 20 MIM units form a 4 by 5 grid on one met3 bottom plate
on vss, their met4 top plates joined by bridges and strapped to the reset
switch beside the array. Rz is one straight res_high_po strip above the
switch. The extraction counts 1.03 pF of met4 over met3 under the MIM layer,
which the kit's Magic technology does not let the capm shield, so the
extracted array is 4.7% larger than its schematic and the figures below are
on the low side of silicon in full scale.

.. image:: lr_comparator_layout.png

The comparator's preamplifier pair is common centroid with dummies in an
n-well of its own on the divider node, its load resistors stand between
dummy strips beside the divider's 28 strips, and the second-stage pair,
loads, copies and pfet mirror are matched with dummies.

Drawing moved the figures below at tt. The extracted column comes from the
CI run of section 10 (``make blocks`` and the drawn cells' own
configurations), and the schematic column from ``signoff sim`` with
``--schematic`` on the same tree, except the comparator delay with
estimated loads, which is that of the earlier schematic (commit f5c7134).
The figures of section 3 are all on the three extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Comparator delay, 4 mV/ns ramp
     - 5.40 ns with estimated loads, 4.53 ns without
     - 6.96 ns
   * - Array capacitance (integrator_reset)
     - 24.74 pF
     - 25.92 pF
   * - Full scale at 100 uA, one cell extracted (conv_full_scale)
     - 10.19 MHz
     - 9.77 MHz (integrator), 9.93 MHz (comparator)

Extraction holds capacitance only, and wire and contact resistance are not
simulated. A resistance extraction of the integrator run outside the
sign-off adds about 4.5 ohm to the 11.8 ohm switch at tt. The floorplans,
matching, wells and current densities are described in the design note,
section Layout. The one-shot, the buffer and the bias cell are not drawn.

9 Digitiser mode
================

The gated counter lr_counter turns the pulse rate on fout into a code. It
counts fout pulses over a gate of 2^gate_log2 cycles of a 50 MHz clock and
presents each count on code, with valid high for one clock cycle. Gates
follow each other with no gap, so each pulse is counted in exactly one
code. The counter is one SystemVerilog module (``rtl/lr_counter.sv``),
placed and routed on sky130_fd_sc_hd by the PDK's stock OpenROAD flow.

9.1 Pins
--------

The ports of lr_counter are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Reference clock, 50 MHz
   * - rst_n
     - input
     - 1
     - Reset, asserted low asynchronously and released on the second clk
       edge after it rises
   * - fout
     - input
     - 1
     - Converter output, pulses of about 5 ns at up to 13 MHz, asynchronous
       to clk
   * - gate_log2
     - input
     - 5
     - Gate of 2^gate_log2 clk cycles. Values under 7 are read as 7 and
       values over 19 as 19.
   * - code
     - output
     - 20
     - fout pulses counted in the last gate
   * - valid
     - output
     - 1
     - High for one clk cycle when code is updated

The counter runs from the converter's 1.3 to 1.5 V supply, so fout needs no
level shifter. Its timing is closed at the PDK's ss_n40C_1v28 and
ff_n40C_1v56 libraries, which bound that supply and the 0 to 70 C range
(section 9.4).

9.2 Code and timing
-------------------

fout clocks a toggle flip-flop, whose output is synchronised into clk by two
flip-flops, and each toggle edge adds one to the count. A gate of Tg =
2^gate_log2 / 50 MHz then gives

.. code-block:: text

   code = f Tg, within one count

The count at either end of a gate can fall in this gate or the next,
because a fout edge near a clk edge is decided by the synchroniser. The
sum of the codes over many gates therefore counts every pulse.

A gate_log2 change takes effect at the next gate. After reset the first
gate starts on the clk edge that releases the counter, and its length is
read from gate_log2 on the next edge. valid rises on the clk edge that ends
each gate, together with the new code, and code then holds until the next
valid. A fout edge is counted in the gate whose end comes at least two clk
edges after the first clk edge that follows it, so the code is presented
40 to 60 ns after the last fout edge that it holds. The first code after
reset comes 2^gate_log2 + 1 to 2^gate_log2 + 2 cycles after rst_n rises.

The table below gives the code at 2 and 100 uA for a set of gates, from
the conv_sweep run at tt (0.196 and 9.93 MHz, section 5.1, extracted
mirror), and the input step that one count stands for, from f/I at 100 uA
(9.93 MHz per 100 uA). The resolution that the converter's noise allows
through each gate is given in section 7.2 (model).

.. list-table::
   :header-rows: 1

   * - gate_log2
     - Gate time
     - Code at 2 uA
     - Code at 100 uA
     - One count
   * - 7
     - 2.56 us
     - 0.5
     - 25.4
     - 3.93 uA
   * - 10
     - 20.5 us
     - 4.0
     - 203
     - 492 nA
   * - 13
     - 164 us
     - 32.1
     - 1,627
     - 61.5 nA
   * - 16
     - 1.31 ms
     - 257
     - 13,015
     - 7.68 nA
   * - 19
     - 10.5 ms
     - 2,055
     - 104,124
     - 0.96 nA

The largest code, at 13 MHz over 2^19 cycles, is 136,314, which 20 bits
hold. Even one pulse in every clk cycle gives at most 2^19 counts, so the
code cannot overflow.

9.3 Function
------------

The command bench counter_bench (``make counter-bench``) runs the
counter's testbench and its reset test in Icarus. The testbench drives fout
with 5 ns pulses whose periods are the model's at 2, 10, 50 and 100 uA at
tt, ss_cold and ff_hot, each with the model's rms jitter drawn from a fixed
seed, and checks every code against the pulses whose fout edge fell in its
gate. It also covers gate_log2 of 0, 7, 19 and 31, a change of gate_log2
in the middle of a gate, a reset in the middle of a gate, valid high for
exactly one cycle, and a code of 136,314 at 13 MHz over 2^19 cycles. The
reset test fails on any unknown or floating output after reset.

The run of ``signoff sim signoff/lissome_ramp.toml counter_bench --corner
tt`` checked 64 codes in 18 cases with none differing, no unknown output and
no failure, and the reset test read five codes with no failure (row
counter_function).

The transistor converter was run at 100 uA with the counter's RTL in
co-simulation (conv_counter, ngspice's d_cosim with Icarus, ``make
cosim``), with gate_log2 of 7. The clock is a 50 MHz source with 150 ps
edges, and fout enters the counter through a bridge with its threshold at
half the supply. The codes of the first two gates after reset and the fout
pulses that ngspice counted in the same gates are listed below (extracted
mirror, other blocks schematic, counter RTL).

.. list-table::
   :header-rows: 1

   * - Corner
     - First code
     - Pulses
     - Second code
     - Pulses
     - Code error
   * - tt
     - 25
     - 25
     - 25
     - 25
     - 0
   * - ss_cold
     - 22
     - 22
     - 22
     - 22
     - 0
   * - ss_cold_lowrc
     - 26
     - 26
     - 26
     - 26
     - 0
   * - ss_hot
     - 23
     - 23
     - 23
     - 23
     - 0
   * - ff_hot
     - 28
     - 28
     - 28
     - 28
     - 0

The row counter_code allows one count.

9.4 Layout and timing
---------------------

The counter is synthesised by Yosys and placed and routed on the
sky130hd platform by the stock OpenROAD flow, driven by
``lissome_ramp/counter_flow.py`` with the settings in
``flow/lr_counter/``. Its clock is 50 MHz. fout is a clock of its own,
asynchronous to clk, so the path from the toggle flip-flop into the
synchroniser is not timed. The routed design is timed at each library with
the flow's extracted parasitics and a derate of 5% (early 0.95, late 1.05).
Setup includes recovery and hold includes removal. The figures below come
from ``signoff sim signoff/lissome_ramp.toml counter_flow --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core area
     - 8,763 um2 (die 9,500 um2)
   * - Cells, without fill and taps
     - 418
   * - Flip-flops
     - 72
   * - Setup and hold slack at ss_n40C_1v28
     - 0.752 ns and 0.422 ns
   * - Setup and hold slack at ff_n40C_1v56
     - 14.745 ns and 0.196 ns
   * - Routing DRC, antenna and KLayout DRC violations
     - 0

The routed counter is shown below. It is generated by
``scripts/counter_layout.py`` from the flow's GDS (``make counter-flow``).

.. image:: lr_counter_layout.png

10 Sign-off status
==================

10.1 Verdicts
-------------

CI (``.ci/run``) runs ``signoff run`` on the four configurations side by
side, with the block benches beside them. Their verdicts on a clean clone of
commit 62d37a1 with an empty HOME are listed below, and the figures of
sections 3.1 to 3.3, 5.3 and 9 are those of this run, except where a section
names another. The run took 22 min 4 s of wall time on 8 cores, under the
30 minute aim (design note, section Simulation time).

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Configuration
     - Verdict
     - Detail
   * - ``signoff/lissome_ramp.toml``
     - SIGNOFF PASS
     - The spec check passed 19 of 19 items with the mirror, the
       integrator and the comparator extracted, the gated counter's five
       rows among them. The fault check passed 3 of 3: the Ib diode fault
       caught by mirror gain flatness, the cmp wire fault by model
       agreement, and the counter's lost boundary pulse by counter_function.
       The stretch rows give 30.3 MHz of mirror bandwidth against 40 MHz
       (missed) and a jitter estimate of 0.055% against 0.3% (met).
   * - ``signoff/lr_mirror.toml``
     - SIGNOFF PASS
     - No DRC error in KLayout or Magic, an LVS match, extraction, the
       copy error of 4.21% at worst on the extracted mirror, and its layout
       fault (the M6/M7 well strapped to vdd) caught by LVS.
   * - ``signoff/lr_integrator.toml``
     - SIGNOFF PASS
     - No DRC error in KLayout or Magic, an LVS match, extraction, and full
       scale of 8.65 to 10.86 MHz over the corners with the integrator extracted
       and the other cells schematic.
   * - ``signoff/lr_comparator.toml``
     - SIGNOFF PASS
     - No DRC error in KLayout or Magic, an LVS match, extraction, and full
       scale of 8.75 to 11.11 MHz over the corners with the comparator extracted
       and the other cells schematic.

Both circuit faults stay on cells that are schematic (lr_bias and
lr_converter), so they still catch with the three cells extracted.

10.2 Pending list
-----------------

``signoff/pending`` holds every row and cell that is not met or not built,
with its reason, and CI prints it after the sign-off. It holds two budgets
of the design that are not rows of the specification: the comparator delay
and the effective dead time. No row of the specification and no cell
stands in it. Its text is quoted below.

::

   comparator_delay                         6.96 ns at tt and 6.18 to 8.07 ns over the corners with the comparator extracted (5.40 ns on its schematic with estimated wire loads) against the 1.5 ns budget of the plan, so the raw dead time is 12.0 ns at tt against 7 ns; Rz cancels it to an effective -2.1 ns at tt; five circuit attempts and the drawn wiring's share are recorded in the design note, best kept
   dead_time_effective                      4.70 ns at ss_cold_lowrc and -4.64 ns at ss_hot (conv_sweep with the mirror, integrator and comparator extracted, fitted over 51 to 100 uA) against the plan budget of 4 ns; four recorded attempts at Rz, the last re-centred for the drawn cells (543 Ohm), and the design note shows that no single res_high_po Rz meets it, since Rz C follows the resistor and capacitor corners while the raw dead time follows the transistors; the nonlinearity it serves is 0.72% at worst against 1%

10.3 Unmet figures and runs not made
------------------------------------

The figures below are missed or were not run. The 40 MHz bandwidth is a
stretch row of the specification, and the others are budgets of the design
or runs outside the sign-off.

* The effective dead time is 4.70 ns at ss_cold_lowrc and -4.64 ns at
  ss_hot against the 4 ns budget of the dead-time cancellation, after four
  attempts at Rz (section 3.3). No single Rz meets it, and the nonlinearity
  that it serves holds within 1% at every corner.
* The comparator delay is 6.96 ns at tt and 6.18 to 8.07 ns over the
  corners (comparator_delay at a 4 mV/ns ramp, ``make blocks``, extracted
  comparator) against its 1.5 ns share of the 7 ns dead-time budget
  (design note, section Dead time). Five circuit attempts are recorded in
  the design note, section Comparator, and the best was kept. Drawing added
  1.6 ns at tt. The dead time is carried by the model (section 5), and the
  rows that the budget serves hold.
* The stretch goal of 40 MHz of mirror bandwidth is missed, with 30.3 MHz
  at ff_hot (mirror_ac, extracted mirror).
* No jitter figure comes from a transient run. The jitter of section 6 is
  an estimate from .noise densities.
* The comparator current exceeds its 35 uA budget in some mismatch samples
  at ff_hot, up to 36.9 uA in 30 samples (comparator_delay with
  ``--samples 30``, schematic with estimated wire loads, not rerun on the
  drawn cell). The fout edge is 1.14 ns at ss and 0 C against a 1 ns budget
  set at ss_hot, where it is 0.88 ns (oneshot_pulse, schematic). Both are
  recorded in the design note, section Limits not yet met.
* The sign-off run does not run the block benches mirror_bias,
  comparator_delay, comparator_well, oneshot_pulse, integrator_reset and
  conv_reset, nor conv_sweep_mid, conv_step and mirror_nets, because no
  row uses them. CI runs the block benches beside the sign-off (``make
  blocks``, ``make mirror-bias``, ``make comparator-well``). conv_sweep_mid
  runs only in ``make nl-grid``, conv_step in ``make step`` and mirror_nets
  in ``make mirror-nets``, all outside CI.
* The spread over mismatch (section 3.4), the drift over temperature
  (section 3.5), the step response (section 5.4), the long records
  (section 7) and the plots of the mirror's gain were run before the
  integrator and the comparator were drawn, with the mirror extracted and
  the other cells schematic, and were not rerun. Their figures say so. The
  spread, the drift and the step response were also run with the
  trapezoidal integration and 0.5 ns steps that the converter benches used
  then; conv_spread and conv_step keep that integration (design note,
  section Simulation time).
* In the converter's sign-off, mismatch is simulated in conv_low only. The
  full-scale spread of section 3.4 comes from a separate conv_spread run
  with ``--samples 20`` (``make spread``), and the drawn cells' own
  sign-offs simulate no mismatch.
* The drift of section 3.5 was split by cause at tt only.
