.. ---------------------------------------------------------------------------
.. design_note.rst    design note of the converter
.. ---------------------------------------------------------------------------

==========================
lissome-ramp design note
==========================

1 Design
========

lissome-ramp converts an input current into a pulse rate. A bulk-driven PMOS
current mirror copies the input onto a 25 pF MIM capacitor. When the ramp
reaches the 0.4 V trip level, the comparator fires a latching one-shot, the
one-shot shorts the capacitor through an NMOS switch for about 5 ns, and the
ramp starts again. The one-shot output is buffered to fout.

Each period integrates the charge Q = C Vtrip and then loses a dead time Td,
so the transfer is

.. code-block:: text

   f = I / (Q + I Td)

The dead time bends the curve. Its residual from the least-squares line is
close to (I Td / Q) / 6 of full scale.

Every figure in this note comes from the schematic netlist of the leaf cells.
No layout has been drawn or extracted yet. A figure names the bench that made
it, run as ``signoff sim signoff/lissome_ramp.toml BENCH --corner CORNER``,
unless it says that it comes from a hand-run deck.

2 Changes from the published mirror
===================================

The mirror follows Figure 9 of "A New Low Voltage P-MOS Bulk Driven Current
Mirror Circuit" (Dugaya and Kumre, section 3.3), shown there at 0.85 V in a
180 nm process. The changes made for SKY130 and a 1.3 to 1.5 V supply are
listed in the table below, with the published sizes from its Table 1.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 34

   * - Item
     - Published
     - lr_mirror
     - Reason
   * - Supply
     - 0.85 V
     - 1.3 to 1.5 V
     - The sensor digitiser rail. Long pfet_01v8 devices sit near
       abs(Vth) = 0.95 V, so the bulk drive is still needed at 1.3 V.
   * - M0, M1
     - 44.8/2.0
     - 100/5, 10 fingers
     - L of 5 um for output conductance, W/L of 20 keeps Vdsat under 0.17 V
       at ss_cold. About 500 um2 each for matching.
   * - M2, M3
     - 1.8/0.9
     - 1/8
     - They carry only Ib. The long channel holds the copy with the ramp
       near 0.2 V.
   * - M4, M5
     - 5.3/0.9, gates on the input node
     - 1/2, gates on the Ib line of lr_bias
     - The published connection makes Ib largest at the lowest input and
       highest supply, where the low-current row is judged. Each device is
       1/8 of the Ib-line diode, so Ib is about 0.1 uA.
   * - M6, M7
     - 93.6/1.44
     - 400/1.5, 40 fingers
     - 600 um2 each for matching. L of 1.5 um trades output conductance
       against headroom at ss_cold.
   * - M8
     - 16.38/0.9, output diode
     - 2.6/5, bulk driver
     - The integrating node replaces the output diode. M8 copies 2.6% of
       the M0 current into a res_high_po resistor from vdd to vb, which
       forward biases the wells of M4 to M7 in proportion to the input.
   * - R0
     - 3.7 kOhm
     - res_high_po 0.35/1, about 2 kOhm
     - Zero placed against the node n3 pole. Peaking stays under 0.5 dB.
   * - Wells
     - Bulks on the input node
     - Bulks on vb
     - Each of M4 to M7 is to be drawn in its own n-well, all tied to vb.

The mirror benches give the figures below (all four corners, schematic).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - copy error, % (mirror_dc)
     - 1.22
     - 3.80
     - 1.60
     - 2.53
   * - gain flatness, % (mirror_dc)
     - 1.25
     - 0.89
     - 1.35
     - 2.17
   * - Ib at 2 uA, uA (mirror_dc)
     - 0.097
     - 0.076
     - 0.081
     - 0.119
   * - Ib at 100 uA, uA (mirror_dc)
     - 0.236
     - 0.208
     - 0.205
     - 0.255
   * - forward bias at 100 uA, V (mirror_dc)
     - 0.233
     - 0.243
     - 0.258
     - 0.220
   * - bandwidth, MHz (mirror_ac)
     - 38.3
     - 39.7
     - 35.5
     - 32.8
   * - peaking, dB (mirror_ac)
     - 0.19
     - 0.41
     - 0.22
     - 0.10

3 Dead time
===========

The dead time is budgeted at 7 ns. It is the comparator delay (1.5 ns), the
one-shot's input delay (0.5 ns) and the 5 ns reset pulse. The table below
compares the budget with the block benches at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget, ns
     - tt, ns
     - Bench
   * - Comparator delay, 4 mV/ns ramp
     - 1.5
     - 3.74
     - comparator_delay
   * - One-shot input delay
     - 0.5
     - 0.23
     - oneshot_pulse
   * - Reset pulse
     - 5
     - 4.70
     - oneshot_pulse
   * - Sum
     - 7
     - 8.67
     -

The block benches give the figures below at every corner (``make blocks``,
which runs each through ``signoff sim``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Budget
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Comparator delay, ns (comparator_delay)
     - 1.5
     - 3.74
     - 4.62
     - 4.49
     - 2.98
   * - Hysteresis, mV (comparator_delay)
     - 10 to 20
     - 15.4
     - 15.2
     - 17.0
     - 16.2
   * - Comparator current, uA (comparator_delay)
     - 35
     - 21.8
     - 18.0
     - 20.8
     - 26.5
   * - Reset pulse after 1 ns cmp, ns (oneshot_pulse)
     - 4 to 6
     - 4.70
     - 6.83
     - 5.82
     - 3.40
   * - Reset pulse after 20 ns cmp, ns (oneshot_pulse)
     - 4 to 6
     - 4.77
     - 6.95
     - 5.91
     - 3.45
   * - cmp to rst delay, ns (oneshot_pulse)
     - 0.5
     - 0.23
     - 0.35
     - 0.31
     - 0.17
   * - fout rise time into 1 pF, ns (oneshot_pulse)
     - 1
     - 0.68
     - 1.14
     - 0.88
     - 0.49
   * - One-shot and buffer current at 10 MHz, uA (oneshot_pulse)
     - 35
     - 21.5
     - 20.3
     - 20.4
     - 23.4
   * - Switch on-resistance, ohm (integrator_reset)
     -
     - 11.8
     - 14.0
     - 16.7
     - 11.5
   * - Ron C, ns (integrator_reset)
     - 0.55
     - 0.29
     - 0.39
     - 0.46
     - 0.25
   * - Restart level after 4 ns, mV (integrator_reset)
     - within 1
     - -0.34
     - -0.24
     - -0.12
     - -0.42
   * - Injected charge, fC (integrator_reset)
     - 100
     - 52
     - 45
     - 47
     - 58
   * - Off leakage at 0.45 V, nA (integrator_reset)
     - 10
     - 0.002
     - 0.001
     - 0.032
     - 0.019

The switch was sized for 17 ohm at ss_hot, so it is 12 ohm at tt rather than
the 25 ohm first planned.

A line through the 2 uA and 100 uA points of conv_sweep at tt gives
Q = 9.84 pC and Td = 11.8 ns. The 3 ns above the sum of the block terms is
mostly the mirror's gain drift between those inputs, which the fit reads as
dead time. The comparator is the term over budget (section 6).

The switch is sized for Ron C under 0.55 ns with the capacitor at its high
corner. integrator_reset gives 11.7 ohm and 0.29 ns at tt, and the ramp
restarts within 0.4 mV of ground after a 4 ns pulse.

4 Well forward bias at 70 C
===========================

The sources of M4 to M7 sit at vdd and their wells at vb, so each source to
well junction is forward biased by vdd - vb. The MOS models carry the junction
diode but not the vertical PNP that the source, the well and the substrate
form. That PNP is estimated with the kit's pnp_05v5 (emitter 3.4 um by
3.4 um). A hand-run ngspice deck of it at 70 C gives the emitter current
densities in the table below, equal within 1% at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Forward bias, V
     - 0.25
     - 0.30
     - 0.35
     - 0.40
   * - Emitter current, pA/um2
     - 1.1
     - 5.1
     - 25
     - 129

The forward-biased source area is 122.4 um2 (60.9 um2 for each of M6 and
M7 and 0.29 um2 for each of M4 and M5). The 10 nA bound is reached at
82 pA/um2, which is 0.38 V. The design bound is 0.30 V at 100 uA and 70 C,
where the estimate is 0.6 nA. That leaves 80 mV for the spread of M8's
current and of the resistor.

The bias is M8's current times the res_high_po resistor, so the bound is
checked with the resistor at its high corner. mirror_dc gives 0.258 V at
ss_hot. A hand-run deck with ff transistors, high resistors, 70 C and 1.5 V
gives 0.293 V, with 0.30 nA of junction current in the MOS models. That run
is outside CI.

5 Reset one-shot
================

The one-shot departs from the plan's rst = latch OR cmp. That form stretches
rst to the width of cmp, so a 20 ns cmp would give a 20 ns reset, which
contradicts the 4 to 6 ns required for every cmp width. In lr_oneshot a NAND
latch is set by the cmp level only while a hold-off signal (armed) is high.
The timer clears the latch by pulling armed low, and armed recovers over about
30 ns. A long cmp therefore gives one pulse. A cmp held high, as at start-up
with the capacitor above the trip level, fires again every 35 ns and empties
the capacitor.

The timer is a small MIM capacitor charged from ground by about 16 uA from
the ibias line, and it trips an inverter near 0.8 V. That level moves less
over process, temperature and supply than the trip of a node falling from vdd.

6 Comparator
============

The comparator input pair is short-channel pfet_01v8 (L of 0.15 um) with its
n-well forward biased from a res_high_po divider at 0.71 vdd, so the tail
stays saturated at ss_cold with the input at 0.45 V. Hysteresis is internal.
A switched 2 uA sink pulls current out of the input side of the first stage
while the output is high, so the upper threshold stays on the trip level and
only the lower threshold moves, by about 15 mV.

7 Simulation time
=================

One conv_sweep at tt (eight inputs, three pulses each) takes 28 s of CPU
time. The whole ``signoff run`` holds four sweeps, 80 runs of conv_low (about
26 us of transient each), the supply, power and start-up benches and the
planted fault, about 30 CPU minutes by that figure. A clean clone ran
``.ci/run`` in 7.0 minutes on 8 cores (33 CPU minutes). Its spec check took
237 s of that, and the rest went to the pytest suite, ``make supply`` and
``make blocks``.

8 Design failures
=================

Each failure met so far is listed in the table below with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PMOS bias line of lr_bias needed 1.22 V of Vsg for 2.5 uA.
     - A pfet_01v8 diode of W/L 2/2 sits near abs(Vth) = 0.95 V.
     - L of 0.5 um and W of 10 um, for about 0.95 V at tt.
   * - The first converter run gave a 16 ns reset and 8.3 MHz at 100 uA.
     - The one-shot draft's timer current was too small for its capacitor.
     - Timer current and capacitor resized (4.7 ns at tt).
   * - One mismatch sample of conv_low found no operating point and fell
       back to a transient one.
     - The ramp preset of 0.36 V lay inside the comparator's hysteresis
       band once the sample's offset was added, so the DC solution was not
       unique.
     - The ramp is preset to 0.3 V in every converter bench.
   * - At 2 uA the two measured periods differed by 6.9%, and f/I at tt read
       8.1% instead of 4.4%.
     - Steps of 2.5 ns at 2 uA let ngspice step over the reset, and the
       ramp restarted far below ground.
     - The transient step is capped at 0.5 ns. conv_sweep and conv_low print
       ``period_spread_pct``, the largest difference between successive
       periods.
   * - The comparator delay is 3.7 ns at tt against a 1.5 ns budget.
     - The gain node swings 0.6 V on about 10 fF, charged by the small
       current imbalance at a few mV of overdrive.
     - Open. A regenerative second stage or a gain node that idles near the
       next stage's threshold are the candidates.
   * - The one-shot pulse spreads to 3.4 to 6.95 ns with the capacitor
       corners applied.
     - The timing capacitor is a 7.1 um MIM, which follows the capacitor
       corner, and the logic delay grows at ss_cold.
     - Open. A larger timing capacitor with more current, or a MOS
       capacitor.

9 Limits not yet met
====================

The rows below miss their limit on the schematic and stand in the pending
list. An attempt is a change made to meet the row, with the figure it gave.

mirror_gain_flatness (limit 1.5%) reads 2.17% at ff_hot. The drains of M1
(n3, vdd less the Vsg of M6) and M0 (its own Vgs) move 0.2 to 0.26 V apart
between 5 and 50 uA, and the nfet output conductance here is 6 to 10 %/V in
weak inversion even at L of 4 to 8 um. Of the 2.17%, about 1.6% comes from M1
against M0, 0.4% from M7 against M6 and 0.25% from the Ib term.

- Attempt 1: M0 and M1 at L of 6 um with M6 and M7 at L of 2 um gave 1.96 to
  1.99% at ff_hot. It cost bandwidth and headroom and raised the forward bias
  at ss_cold to 0.28 V, so it was not kept.

supply_sensitivity is met at every corner (2.52% worst, ``make supply``), but
``signoff run`` refuses its bench, as the pending list says.

The comparator delay and the one-shot pulse width are budgets of the plan,
not rows of the specification. Both miss at some corner (section 3) and stand
in the pending list. No attempt has been made on either yet.
