.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review
.. ---------------------------------------------------------------------------

====================================
lissome-ramp design review findings
====================================

1 Scope
=======

The plan of the converter was reviewed against the specification before any
circuit was drawn. Concrete cases were worked by hand from the plan, the locked
rows and the PDK's model parameters, and nothing was simulated in the review
itself. Each finding below was fixed in the plan before design started.

2 Findings
==========

The table below lists each finding with its failing case, its severity, the fix
and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the published gate connection of M4 and M5, Ib is largest at 2 uA,
       1.5 V, ff and 70 C (up to 3 uA). The M3 foot term, the path-gain offset
       and the mismatch scaled by 1 + Ib/Iin then sum to 11 to 13% of f/I
       against the 10% limit.
     - Serious
     - M4 and M5 take their gates from the Ib line of lr_bias. Ib stays at or
       under 1 uA at 2 uA input at every corner and supply.
     - mirror_dc prints ``ib_2u_ua`` and ``ib_100u_ua``. Rows low_current
       (conv_sweep) and low_current_mismatch (conv_low) at every corner.
   * - DR2
     - A one-shot gated by cmp alone ends the reset when cmp falls, about
       1 ns after switch-on, and leaves 24 to 134 mV on the capacitor. f at
       100 uA rises to 11 to 15 MHz.
     - Serious
     - The one-shot is a latch set by the rising edge of cmp and cleared by
       its own delayed output. rst is the latch OR the cmp level.
     - oneshot_pulse (1 ns and 20 ns cmp pulses must each give 4 to 6 ns),
       run by ``make blocks`` in CI. It gives 4.7 ns at tt but 6.95 ns at
       ss_cold and 3.40 ns at ff_hot, which stand in the pending list. Row
       full_scale at every corner.
   * - DR3
     - A 40 ohm switch with the capacitor at its high corner is a 1.1 ns time
       constant, so the ramp restarts 8 to 20 mV up after a 4 to 6 ns pulse.
     - Serious
     - Ron C at most 0.55 ns with the capacitor high at ss_cold and ss_hot.
       The model's dead time carries the Ron C term.
     - integrator_reset prints the restart level after the shortest pulse,
       run by ``make blocks`` in CI. Row supply_sensitivity at every corner,
       run by ``make supply`` (see the pending list).
   * - DR4
     - Twenty mismatch samples of the full sweep at four corners cost 175 to
       200 CPU minutes, against a 30 minute CI aim.
     - Serious
     - The mismatch row uses the short bench conv_low (2, 5, 10, 20 uA) with
       the ramp preset under the trip level. CI time is measured and recorded.
     - Row low_current_mismatch. The CPU time of one tt sweep (28 s) and of
       the whole CI run (7 minutes on 8 cores) are in the design note.
   * - DR5
     - The forward bias of the PMOS wells is M8's current times a res_high_po
       resistor. Checked at the low resistor corner it hides 0.40 V at ff
       transistors with high resistors, where the junctions conduct.
     - Serious
     - The bound is derived and checked with the resistor at its high corner,
       at ss_hot and at ff transistors with high resistors, 70 C and 1.5 V.
     - mirror_dc prints ``vfb_100u_v`` and ``ibulk_100u_na``. The crossing
       run (0.293 V) is outside CI and is recorded in the design note.
   * - DR6
     - With Ib near 3 uA the mismatch row needs about 1350 um2 for each of M6
       and M7, which puts the node n3 pole under 20 MHz.
     - Serious
     - With Ib held low (DR1) about 600 um2 each is enough. The mirror is
       sized for mismatch first, then for bandwidth.
     - Rows low_current_mismatch and mirror_bandwidth at every corner.
   * - DR7
     - A 10 MOhm input source shunt takes 2 to 3% of a 2 uA input.
     - Minor
     - The source is 1 GOhm in parallel with 1 pF, and every figure divides
       by the current measured into the iin pin.
     - conv_sweep and conv_low read the pin current through a 0 V source.
