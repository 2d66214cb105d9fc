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
fout whose frequency is linear in that current, 8.85 MHz at 100 uA at tt
(conv_sweep, section 3). It runs from a 1.3 to 1.5 V supply (1.4 V
nominal) at 0 to 70 C and is built from the sky130A devices nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1.

A bulk-driven PMOS current mirror copies the input onto a 25 pF MIM
capacitor. When the ramp on the capacitor reaches the 0.4 V trip level,
the comparator sets a latching one-shot, and the one-shot shorts the
capacitor through an NMOS switch for about 5 ns (4.97 ns at tt,
oneshot_pulse, schematic). The ramp then starts again from ground. The
one-shot output is buffered to fout, which drives 1 pF.

The main features are listed below.

* Input range of 2 to 100 uA, full scale of 7.70 to 10.05 MHz over the
  corners.
* Nonlinearity of 1.88% of full scale at worst, and f/I within 3.07% of its
  20 uA value down to 2 uA.
* 154 uA of supply current at 100 uA input at the typical corner, besides
  the input's copy.
* Low-voltage mirror with bulk drive and resistive compensation, 30.0 MHz
  of bandwidth at worst.
* Drawn mirror of 14,197 um2 that passes DRC and LVS on its own
  (section 8).
* Python model of the period and its jitter, within 0.36% of the
  transistor converter at 50 uA.

Each figure in the list is taken from section 3 or 8, where its run and
netlist are named.

The block diagram is shown below. The top cell lr_converter holds the six
leaf cells and the estimated wire loads between them.

::

                   vdd
                    |
   iin  -->  lr_mirror  --ramp--+-------------> lr_comparator --cmp--> lr_oneshot --rst--+--> lr_buffer --> fout (1 pF)
                    ^            |                     ^                     ^            |
                    |       lr_integrator <------------|---------------------|------------+ (reset gate)
                    |                                vtrip (0.4 V)           |
   ibias -->  lr_bias  --- Ib line to M4/M5, bias lines to comparator and one-shot ---+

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
     - 20 MIM units of 1.25 pF (25.0 pF typical) and the reset switch of
       twelve 7 um nfet fingers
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
benches the mirror is the netlist extracted from its layout (capacitance
only), and the other blocks are schematics with estimated wire loads.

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
     - 1.01
     - 1.27
     - 4.25
     - at most 10
     - mirror_dc
     - extracted mirror
   * - Mirror gain flatness, %
     - Iout/Iin against its 50 uA value, 5 to 100 uA
     - 0.16
     - 0.16
     - 1.12
     - at most 1.5
     - mirror_dc
     - extracted mirror
   * - Mirror bandwidth, MHz
     - Current gain at 50 uA, -3 dB
     - 30.0
     - 35.3
     - 37.1
     - at least 20, stretch goal 40
     - mirror_ac
     - extracted mirror
   * - Mirror peaking, dB
     - Current gain at 50 uA
     - 0.07
     - 0.13
     - 0.29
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
     - transistors, extracted mirror, other blocks schematic
   * - Full-scale frequency, MHz
     - 100 uA
     - 7.70
     - 8.85
     - 10.05
     - 7 to 13
     - conv_sweep
     - transistors, extracted mirror, other blocks schematic
   * - Nonlinearity, % FS
     - Least-squares line, eight inputs from 2 to 100 uA
     - 1.30
     - 1.30
     - 1.88
     - at most 2.5
     - conv_sweep
     - transistors, extracted mirror, other blocks schematic
   * - f/I deviation, %
     - Against its 20 uA value, 2 to 20 uA
     - 1.78
     - 2.16
     - 3.07
     - at most 10
     - conv_sweep
     - transistors, extracted mirror, other blocks schematic
   * - f/I deviation in mismatch, %
     - As above, 20 samples at each of tt, ss_cold, ss_hot and ff_hot
     - 1.37
     - 3.56
     - 4.65
     - at most 10
     - conv_low
     - transistors, extracted mirror, other blocks schematic
   * - Supply sensitivity, %
     - Span of f at 50 uA over 1.3, 1.4 and 1.5 V against f at 1.4 V, at
       0 and 70 C
     - 1.03
     - 2.09 (0 C)
     - 2.46
     - at most 3
     - conv_supply
     - transistors, extracted mirror, other blocks schematic
   * - Supply current, uA
     - 100 uA input, less the input's copy, tt only
     -
     - 154
     -
     - at most 200
     - conv_power
     - transistors, extracted mirror, other blocks schematic
   * - Start-up pulses
     - In 3 us after a 1 us supply ramp, capacitor at 0 V or at vdd
     - 12
     - 14
     - 16
     - at least 5
     - conv_start
     - transistors, extracted mirror, other blocks schematic
   * - Model against transistors, %
     - abs(f model / f transistors - 1) at 50 uA
     - 0.17
     - 0.36
     - 0.36
     - at most 2
     - model
     - model, against transistors, extracted mirror, other blocks schematic
   * - Period jitter, % of period
     - 10 uA, estimate from .noise densities
     - 0.075
     - 0.083
     - 0.099
     - stretch goal at most 0.3
     - model
     - model, on .noise of the extracted mirror and the schematic comparator

The row oscillates_typical, the same pulse count at tt alone, gives 3. The
worst f/I deviation in mismatch is sample 8 at ff_hot, and the worst supply
sensitivity is at ss_cold_lowrc and 0 C. The supply sensitivity bench sets
the supply and temperature itself, and ss_cold and ss_hot therefore give
the same figures. The mismatch row does not run ss_cold_lowrc. Over 20
mismatch samples, full scale spreads by 0.80% sigma at ss_cold and 0.77% at
ff_hot (``signoff sim signoff/lissome_ramp.toml conv_sweep --samples 20``,
extracted mirror, design note, section Limits not yet met).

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
   T  = tr + tc(s) + td(Q / tr)
   f  = 1 / T

where tc(s) is the comparator delay at the ramp slope s and td is the reset
dead time at the ramp-averaged current Q / tr. Q is taken to the rising
threshold alone, because the hysteresis only lowers the falling threshold.
The delay and dead time together bend the transfer, and its residual from a
straight line is close to (I (tc + td) / Q) / 6 of full scale.

The transfer at tt is plotted below from a conv_sweep run at tt (``make
plot``, and ``make plots`` from its own tt run), on transistors with the
extracted mirror and the other blocks as schematics. It runs from 0.196 MHz
at 2 uA to 8.85 MHz at 100 uA.

.. image:: i_to_f_tt.png

The transistor transfer at each corner is plotted below with its residual
from the least-squares line in % of each corner's full scale. Both come from
one ``signoff sim signoff/lissome_ramp.toml conv_sweep`` run over the five
corners at the eight inputs 2, 5, 10, 20, 35, 50, 75 and 100 uA
(``make plots``, transistors, extracted mirror, other blocks schematic).

.. image:: i_to_f_corners.png

.. image:: nonlinearity_residual.png

5.2 Block runs
--------------

Each model parameter is read from a block run at the same corner. The runs
are made by the command bench ``model`` (``lissome_ramp/model_bench.py``)
with the extracted mirror and the other blocks as schematics, and their
decks are in ``bench/model/``. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 17 43 40

   * - Deck
     - Circuit
     - Parameter
   * - reset_loop
     - Integrator, comparator, one-shot and buffer in their loop, with the
       mirror replaced by a current source of 0.5, 2, 5, 10, 20, 35, 50, 75
       and 100 uA and the wire loads of lr_converter
     - Vth from the 0.5 uA ramp, the delay tc against the slope on the
       second trip, and the dead time td against the ramp current, from the
       first cmp edge to the point where the line of the next ramp crosses
       0 V
   * - ramp_current
     - Mirror, lr_bias and integrator with the ramp held at 13 levels from
       0 to 0.44 V, input swept from 0.1 to 110 uA (DC)
     - Iout(I, V)
   * - ramp_cap
     - The same with the comparator attached, 12 levels from 0 to 0.4 V at
       2, 10, 50 and 100 uA
     - C(V), from the admittance at 100 kHz
   * - mirror_noise
     - The ramp_current circuit with the ramp held at 0.2 V, at 2, 10, 50
       and 100 uA (.noise)
     - Output current noise density of the mirror
   * - comparator_noise
     - Comparator with its input 10 mV under Vth (.noise)
     - rms input noise from 100 Hz up
   * - converter
     - lr_converter in the conv_sweep fixture at 50 uA
     - The transistor frequency that the model is judged against

Between the runs, the delay is interpolated in log slope and held at its end
values outside them. The dead time is interpolated in 1/I and continued as
a line in 1/I under 2 uA, the lowest current of its runs. The reasons for
each run are given in the design note, section Model of errors and noise.

5.3 Parameters and agreement
----------------------------

The model bench prints the parameters below at 50 uA (``make model``, which
runs ``signoff sim signoff/lissome_ramp.toml model`` at each corner). C is
Q / Vth, the mean capacitance of the ramp node up to the trip. Gain and
offset are the least-squares line of Q / tr against the input from 5 to
100 uA. The same figures were printed by the model bench inside the
sign-off run of section 3, and both runs wrote the same parameter files.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth, V
     - Q, pC
     - C, pF
     - Gain
     - Offset, nA
     - tc, ns
     - td, ns
   * - tt
     - 0.3987
     - 10.05
     - 25.20
     - 0.9874
     - 52.1
     - 6.53
     - 6.22
   * - ss_cold
     - 0.3986
     - 11.27
     - 28.28
     - 0.9656
     - 154.2
     - 7.95
     - 6.98
   * - ss_cold_lowrc
     - 0.3981
     - 8.89
     - 22.34
     - 0.9579
     - 347.4
     - 7.46
     - 6.93
   * - ss_hot
     - 0.3986
     - 11.27
     - 28.28
     - 0.9841
     - 103.1
     - 7.61
     - 6.31
   * - ff_hot
     - 0.3992
     - 8.91
     - 22.31
     - 0.9988
     - 153.8
     - 5.49
     - 6.28

The model is judged against the transistor converter at 50 uA (49.999 uA
measured at the pin) in the table below, from the same runs. The transistor
figure is the converter with the extracted mirror and the other blocks as
schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, MHz
     - Transistors, MHz
     - Error, %
     - Limit, %
   * - tt
     - 4.629
     - 4.646
     - -0.36
     - 2
   * - ss_cold
     - 4.044
     - 4.051
     - -0.17
     - 2
   * - ss_cold_lowrc
     - 5.050
     - 5.062
     - -0.22
     - 2
   * - ss_hot
     - 4.126
     - 4.133
     - -0.18
     - 2
   * - ff_hot
     - 5.278
     - 5.291
     - -0.25
     - 2

The model reads slow at all corners by 0.17 to 0.36%. The sign is the same
everywhere, which points to a small term missing from the model. It has not
been traced. The model is judged at 50 uA alone, and no row compares its
figures at other inputs with the transistors.

The row is guarded by a planted fault (``tests/faults/cmp_wire_in_pf.patch``)
that types the wire load on cmp in lr_converter as 10 pF instead of 10 fF.
Only the transistor converter sees that load, and the fault check of the
sign-off run of section 3 found the row failing with the patch applied.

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
  up, which enters as sigma_Q / (Q / tr),
* the comparator's rms input noise vn over the ramp slope s at the trip,

so sigma_T^2 = (sigma_Q / (Q / tr))^2 + (vn / s)^2. The lower bound of
100 Hz is the inverse of the longest gate time of the dynamic-range record
(section 7.2), since slower drift is not period jitter.

The estimate at 10 uA is listed below with the comparator's input noise
(``make model``, model figures from .noise of the extracted mirror and the
schematic comparator). The same figures were printed inside the sign-off
run. The last two columns are the share of the poly resistors in the noise
power at 1 MHz (the mirror's at 10 uA), which the model bench prints and
requires to be above zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Jitter at 10 uA, % of period
     - vn, uV rms
     - Resistor share, mirror, %
     - Resistor share, comparator, %
   * - tt
     - 0.083
     - 308
     - 7.8
     - 9.9
   * - ss_cold
     - 0.075
     - 278
     - 9.0
     - 10.2
   * - ss_cold_lowrc
     - 0.091
     - 343
     - 7.1
     - 10.3
   * - ss_hot
     - 0.085
     - 320
     - 7.7
     - 10.1
   * - ff_hot
     - 0.099
     - 376
     - 6.4
     - 9.6

The estimate meets the 0.3% stretch goal at all corners. The model bench
prints only the sum of the two terms. Evaluating the two terms separately
on the parameter files of ``make model`` shows the comparator term
to be the larger at each corner.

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
     - 8.837
     - 1.64
     - 2.16
   * - ss_cold
     - 7.661
     - 1.86
     - 1.82
   * - ss_cold_lowrc
     - 9.409
     - 2.41
     - 2.32
   * - ss_hot
     - 7.869
     - 1.66
     - 2.24
   * - ff_hot
     - 10.039
     - 1.80
     - 2.99

All corners stay within the specification's 2.5% of nonlinearity and 10%
of f/I deviation, but ss_cold_lowrc keeps only 0.09% of margin on
nonlinearity. The nonlinearity row itself is judged on transistors at the
eight inputs of conv_sweep (1.30 to 1.88%, section 3). A least-squares line
depends on where its inputs lie, and the record's figure is not the same
measure. The residual curves are plotted below
(``make linearity``, model).

.. image:: model_residual.png

7.2 Dynamic range
-----------------

``make dynamic-range`` takes the rms input error of one gate's pulse count
at 40 inputs from 2 to 100 uA, from the quantisation of the count and from
the jitter estimate of section 6 added as a random walk, and writes
``doc/records/dynamic_range.txt``. The range is 20 log10 of the 98 uA span
over the worst of those errors. The figures are listed below (model), with
tt as typical and the worst corner named.

.. list-table::
   :header-rows: 1

   * - Gate time
     - Full-scale count, tt
     - Resolution, tt, nA
     - Resolution, worst, nA
     - Range, tt, dB
     - Range, worst, dB
   * - 10 us
     - 88
     - 357.7
     - 417.6 (ss_cold)
     - 48.76
     - 47.41 (ss_cold)
   * - 100 us
     - 884
     - 35.86
     - 41.84 (ss_cold)
     - 68.73
     - 67.39 (ss_cold)
   * - 1 ms
     - 8837
     - 3.678
     - 4.261 (ss_cold)
     - 88.51
     - 87.23 (ss_cold)
   * - 10 ms
     - 88367
     - 0.450
     - 0.501 (ss_hot)
     - 106.76
     - 105.82 (ss_hot)

The same record gives the lowest input from which f/I stays within 10% of
its 20 uA value all the way up to 20 uA. It is 0.285 uA at tt, 0.277 uA at
ss_cold, 0.263 uA at ss_cold_lowrc, 0.266 uA at ss_hot and 0.270 uA at
ff_hot (model). These inputs lie under the specified 2 uA and under the
lowest current of the dead-time runs. The figure therefore rests on the
dead time continued in 1/I, on the delay held at its value for the slowest
ramp run and on C(V) held at its 2 uA value. No transistor run has been made
below 2 uA to check it.

8 Layout
========

The mirror is the only drawn cell. It is generated by ``layout/lr_mirror.py``
(``make layout``) and is shown below.

.. image:: lr_mirror_layout.png

The cell measures 167.6 um by 84.7 um (14,197 um2) and carries 847 fF of
extracted wiring capacitance. ``signoff run signoff/lr_mirror.toml`` judges
it alone and ends SIGNOFF PASS, with no DRC error in KLayout's deck or
in Magic, an LVS match and a copy error of 4.25% at worst on the extracted
mirror (the CI run of section 9). Extraction holds
capacitance only, and wire resistance is not simulated. The floorplan,
matching, wells and current densities are described in the design note,
section Mirror layout. The other five cells are not drawn.

9 Sign-off status
=================

9.1 Verdicts
------------

Both configurations were run by CI (``.ci/run``) on a clean clone with an
empty HOME, and their verdicts are listed below. The figures of section 3
are those of this run, which gave the same values as the earlier sign-off
run that the tables were first taken from.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Configuration
     - Verdict
     - Detail
   * - ``signoff/lissome_ramp.toml``
     - SIGNOFF PASS
     - The spec check passed 14 of 14 items and the fault check 2 of 2
       (the Ib diode fault caught by mirror gain flatness, the cmp wire
       fault by model agreement). Every row of the specification is met.
       The stretch rows give 30.0 MHz of mirror bandwidth against 40 MHz
       (missed) and a jitter estimate of 0.099% against 0.3% (met).
   * - ``signoff/lr_mirror.toml``
     - SIGNOFF PASS
     - No DRC error in KLayout or Magic, an LVS match, extraction, the
       copy error of 4.25% at worst on the extracted mirror (section 8),
       and its layout fault caught by LVS.

9.2 Pending list
----------------

``signoff/pending`` holds every row and cell that is not met or not built,
with its reason, and CI prints it after the sign-off. It holds one row, a
budget of the design and not a row of the specification. Its text is
quoted below.

::

   comparator_delay                         5.40 ns at tt and 4.77 to 6.31 ns over the corners against the 1.5 ns dead-time budget of the plan; five attempts and the analysis of what the budget serves are recorded in the design note, best kept; a regenerative second stage is the next candidate

9.3 Unmet figures and runs not made
-----------------------------------

The figures below are missed or were not run. The 40 MHz bandwidth is a
stretch row of the specification, and the others are budgets of the design
or runs outside the sign-off.

* The comparator delay is 5.40 ns at tt and 4.77 to 6.31 ns over the
  corners (comparator_delay at a 4 mV/ns ramp, ``make blocks``, schematic)
  against its 1.5 ns share of the 7 ns dead-time budget (design note,
  section Dead time). Five attempts are recorded in the design note,
  section Comparator, and the best was kept. The dead time is carried by
  the model (section 5), and the rows that the budget serves hold.
* The stretch goal of 40 MHz of mirror bandwidth is missed, with 30.0 MHz at
  ff_hot (mirror_ac, extracted mirror).
* No jitter figure comes from a transient run. The jitter of section 6 is
  an estimate from .noise densities.
* The comparator current exceeds its 35 uA budget in some mismatch samples
  at ff_hot, up to 36.9 uA in 30 samples (comparator_delay with
  ``--samples 30``, schematic). The fout edge is 1.14 ns at ss and 0 C
  against a 1 ns budget set at ss_hot, where it is 0.88 ns (oneshot_pulse,
  schematic). Both are recorded in the design note, section Limits not yet
  met.
* The sign-off run does not run the block benches mirror_bias,
  comparator_delay, comparator_well, oneshot_pulse and integrator_reset,
  because no row uses them. CI runs them after the sign-off (``make blocks``,
  ``make mirror-bias``, ``make comparator-well``), on schematics.
* In the converter's sign-off, mismatch is simulated in conv_low only. The
  full-scale spread of section 3 comes from a separate conv_sweep run with
  ``--samples 20``, and the mirror's separate sign-off simulates no mismatch.
