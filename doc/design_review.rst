.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review
.. ---------------------------------------------------------------------------

====================================
lissome-ramp design review findings
====================================

1 Scope
=======

The plan of the converter was reviewed against the specification before any
circuit was drawn (DR1 to DR7). Concrete cases were worked by hand from the
plan, the locked rows and the PDK's model parameters, and nothing was
simulated in that review. The plan was reviewed again once the converter ran
on transistors at every corner, before the mirror was drawn (DR8 to DR15).
Those cases were worked with the schematic benches and with Magic and netgen
on trial strips. Each finding was fixed in the plan before the work it
concerns started. The changes made in design (the mirror's M3 ratio and bulk
resistor, the comparator's preamplifier and the one-shot's gate-capacitor
timer) were reviewed a third time from the specification and a summary of
the changes alone, with hand-run decks on the schematic netlists (DR16 and
DR17). That review found no fault that makes a row fail.

A fourth review read the landed converter, the drawn mirror and the model,
with runs on the extracted converter, and worked through the plan for the
dead-time cancellation, the drawn integrator and comparator and the gated
counter (DR18 to DR25). DR21 concerns the mirror's layout and was fixed
when the mirror was redrawn with the integrator and the comparator, after
the documents' account of the mirror's bandwidth had been corrected
(DR21 (documents)). DR25 was fixed when the counter
was built. The review's findings on the jitter band and on the model's
tests carry no number and are listed under those names. A fifth review read
the landed dead-time cancellation with runs on the extracted converter and
found DR26.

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
     - mirror_bias prints ``ib_2u_ua`` and ``ib_100u_ua`` (``make
       mirror-bias``, schematic). Rows low_current (conv_sweep) and
       low_current_mismatch (conv_low) at every corner.
   * - DR2
     - A one-shot gated by cmp alone ends the reset when cmp falls, about
       1 ns after switch-on, and leaves 24 to 134 mV on the capacitor. f at
       100 uA rises to 11 to 15 MHz.
     - Serious
     - The one-shot is a latch set by the rising edge of cmp and cleared by
       its own delayed output. rst is the latch OR the cmp level. In design
       the OR was replaced by a hold-off on the latch (design note, section
       on the reset one-shot), since the OR stretches rst to a long cmp.
     - oneshot_pulse (1 ns and 20 ns cmp pulses must each give 4 to 6 ns),
       run by ``make blocks`` in CI: 4.97 to 5.78 ns over the corners
       (schematic). Row full_scale at every corner.
   * - DR3
     - A 40 ohm switch with the capacitor at its high corner is a 1.1 ns time
       constant, so the ramp restarts 8 to 20 mV up after a 4 to 6 ns pulse.
     - Serious
     - Ron C at most 0.55 ns with the capacitor high at ss_cold and ss_hot.
       The model's dead time carries the Ron C term.
     - integrator_reset prints the restart level after the shortest pulse,
       run by ``make blocks`` in CI. Row supply_sensitivity at every process
       corner at 0 and 70 C.
   * - DR4
     - Twenty mismatch samples of the full sweep at four corners cost 175 to
       200 CPU minutes, against a 30 minute CI aim.
     - Serious
     - The mismatch row uses the short bench conv_low (2, 5, 10, 20 uA) with
       the ramp preset under the trip level. CI time is measured and recorded.
     - Row low_current_mismatch. The CPU time of one tt sweep (95 s with the
       three cells extracted) and of the whole CI run (22.1 minutes on 8
       cores, commit 62d37a1) are in the design note.
   * - DR5
     - The forward bias of the PMOS wells is M8's current times a res_high_po
       resistor. Checked at the low resistor corner it hides 0.40 V at ff
       transistors with high resistors, where the junctions conduct.
     - Serious
     - The bound is derived and checked with the resistor at its high corner,
       at ss_hot and at ff transistors with high resistors, 70 C and 1.5 V.
     - mirror_dc prints ``vfb_100u_v`` from the labelled net vb, and
       mirror_bias adds ``ibulk_100u_na``. The crossing run (``make
       crossings``, 0.351 V with the 120 kOhm resistor) is outside CI and is
       recorded in the design note.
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
   * - DR8
     - Magic extracts a 0.35 um res_high_po strip as
       sky130_fd_pr__res_high_po_0p35, which netgen does not match to the
       generic resistor at w=0.35. Four series strips extract 2.8% high
       against one strip of the summed length, since each keeps its heads.
     - Serious
     - Both mirror resistors are written as sky130_fd_pr__res_high_po_0p35,
       and the bulk resistor as four strips in series, exactly as drawn.
     - lvs in the drawn mirror's configuration.
   * - DR9
     - The wells' forward bias scales with the bulk resistor. With ss
       transistors, low resistors, 0 C and 1.3 V it is 0.18 V, n3 sits at
       0.20 V against the 0.17 V Vdsat of M1, and the gain drifts 1.62%.
       Longer devices, the usual cure for the 2.17% at ff_hot, make it worse.
     - Serious
     - The lock gains the corner ss_cold_lowrc, and the flatness is closed at
       both ends in the same attempts, with the forward bias as the lever and
       the PNP bound at ff, high resistors, 70 C and 1.5 V as its limit.
     - Row mirror_gain_flatness at ss_cold_lowrc and ff_hot.
   * - DR10
     - Once the mirror is drawn its benches simulate the extracted layout, so
       a patch to the mirror's schematic no longer moves a figure.
     - Serious
     - The circuit fault is a slip in lr_bias, which stays schematic, under
       mirror_dc. The mirror gets a layout fault.
     - The [[fault]] entries of both configurations.
   * - DR11
     - A crossing configuration in signoff/ either fails the lock check or
       runs in CI.
     - Serious
     - The crossing configuration lives in crossings/ and runs from ``make
       crossings``. A missed crossing becomes a pending row or a locked
       corner.
     - ``make crossings``, with its results in the design note.
   * - DR12
     - A charge per period of C (Vtrip + Vhys) counts the overshoot twice and
       puts the model 2.7 to 5% slow. The ramp node also carries about
       0.27 pF besides the array.
     - Serious
     - The model takes Q = C Vtrip with the rising threshold, and C measured
       on the ramp node with the mirror and comparator attached.
     - Row model_agreement at every corner (model bench, which reads Vth
       on a 0.5 uA ramp and C from the ramp node's admittance).
   * - DR13
     - The comparator pair's well sits at 0.714 vdd at every corner. It is
       reverse-biased at ff and 1.5 V but forward-biased by up to 0.26 V at
       ss and 0 C, where it was not checked.
     - Minor
     - The pair's source-well bias and junction current are printed at every
       corner.
     - comparator_well at every corner (``make comparator-well``, run in
       CI, schematic). The preamplifier pair now sits in that well: 0.24 V
       and 1.5 pA at ss_cold, and a PNP estimate under 0.3 pA at every
       corner.
   * - DR14
     - Extraction renumbers devices, so Ib and the bulk currents can no
       longer be read by device name in mirror_dc.
     - Minor
     - vb, n3 and g0 are labelled in the layout, and the forward bias is read
       from v(xdut.vb). Ib and the bulk currents come from mirror_bias, run
       with ``signoff sim --schematic``.
     - mirror_dc's ``vfb_100u_v``. ``make mirror-bias``, with its figures in
       the design note.
   * - DR15
     - In 100 mismatch samples at tt and ss_hot, f at 20 uA spreads with a
       sigma of 4.2% while f/I against 20 uA moves far less. Full scale at
       ss_cold (7.76 MHz) is then about 2.3 sigma from 7 MHz.
     - Serious
     - Find the source and cut the spread to about 1% sigma within the
       supply budget.
     - Full scale over 20 mismatch samples at ss_cold and ff_hot
       (conv_sweep with ``--samples 20``), recorded in the design note. The
       source was the comparator's trip-level offset, now a preamplifier
       ahead of the comparator.
   * - DR16
     - The dead time is well over the plan's 7 ns: about 10.3 ns at tt and
       13.6 ns at ss_cold_lowrc from f at 20 and 100 uA (the review's
       hand-run decks, schematic). There the
       nonlinearity is 1.90% against 2.5%, so the 1.2% allotted to the
       dead-time bow is spent and about 0.6% is left for the model's error
       and any further delay. The preamplifier's output pole, about 50 kOhm
       on some 70 fF, is the likely cause.
     - Minor
     - No circuit change. The comparator delay stays in the pending list
       with its five attempts, and the model carries the measured dead time
       at each corner.
     - Row nonlinearity at every corner (1.88% worst, ss_cold_lowrc, signoff
       run with the extracted mirror, before Rz; DR18 and DR23 give the
       figures with it), and
       the pending comparator_delay row.
   * - DR17
     - With the converter's time step at period/400 (6.3 ns at 5 uA) the
       tt pulse intervals of a hand-run schematic deck read 3.03, 2.63, 1.72 and 2.03 us, an 8% error in
       f, against a regular 2.03 us at a 0.5 ns step.
     - Minor
     - Every converter bench caps its step, now at 2 ns with Gear
       integration and a truncation-error tolerance of 1 (the design note
       lists the failures that led to it), and prints
       ``period_spread_pct``.
     - conv_sweep and conv_low, whose ``period_spread_pct`` stays at or
       under 0.036% at every corner and sample (CI run of commit
       62d37a1).
   * - DR18
     - On 15 inputs evenly spaced from 2 to 100 uA the converter bowed by
       1.52% of full scale at tt and 2.12% at ss_cold_lowrc, against 1.30%
       and 1.88% on the eight inputs that conv_sweep then ran, so the
       nonlinearity row kept 15% of its limit, not 25%.
     - Serious
     - conv_sweep runs 15 inputs evenly spaced from 2 to 100 uA, and 20 uA
       for the f/I reference, and the dead time is cancelled by Rz (DR23).
     - Row nonlinearity (conv_sweep) at every corner, 0.71% at worst
       (ss_cold_lowrc). ``make nl-grid`` adds the 14 midpoints and prints the
       change in the nonlinearity (design note, dead time).
   * - DR19
     - The model's agreement at 50 uA hid two errors that cancel there. Its
       reset run drove the integrator from an ideal source and missed the
       mirror's kick on n3 (dead time 0.76 ns long at 50 uA, tt), its
       capacitance was read at 100 kHz (0.24% low near 1/t_r), and its
       transistor reference capped the step at 0.5 ns where conv_sweep
       uses period/2000.
     - Serious for the model
     - The reset run holds the mirror, C is read near 1/t_r on the top
       plate, the reference takes conv_sweep's step, and the model bench
       prints its signed error at 2, 10 and 100 uA beside the locked
       50 uA row.
     - Row model_agreement at every corner (0.09 to 0.11% at 50 uA, model
       bench in the CI run of commit 62d37a1), and the printed errors of
       the same run: +0.38 to +0.69% at 2 uA, +0.12 to +0.15% at 10 uA and
       +0.09 to +0.17% at 100 uA (datasheet, section 5.3).
   * - DR20
     - After a step from 100 to 2 uA the first 2 uA period was 6.1% short
       at ff_hot with the pin current already at 2.02 uA.
     - Minor
     - No circuit change. conv_step places the step at a comparator trip,
       the worst case for the first period, and traces the cause: the
       first period after a step down takes 0.6 to 1.0 pC of gate charge
       that the mirror's matched gates (about 5 pF each on g0 and n3) give
       up, and after a step up the wells' bias node vb settles through the
       120 kOhm bulk resistor in about 0.3 us. A smaller gate area would
       cost the mismatch rows, and a smaller bulk resistor supply current
       and a new layout.
     - ``make step`` at every corner (design note, step response;
       datasheet, step response): first period -6.9 to -14.0% after the
       step down and +11.2 to +16.4% after the step up, second period
       within 0.10% and 0.88%, settled within 0.2% in one and four to six
       periods. Not in CI.
   * - DR21 (documents)
     - The documents put the extracted mirror's lost bandwidth on the vb
       wells. Removing the 300 fF of n-well on vb gains 0.6 MHz at tt.
     - Minor
     - The documents are corrected from a per-net run; the layout repair
       of DR21 is left for the drawing of the mirror.
     - ``make mirror-nets`` at every corner (design note, mirror layout):
       removing iin, n3 or vb gains 1.0 to 1.2, 0.9 to 1.0 and 0.8 to
       0.9 MHz against a loss of 2.8 to 3.0 MHz. Not in CI.
   * - DR21
     - M6 sat in a U-shaped well with a 0.84 um spine while M7's well edges
       lay elsewhere, M3:M2 was drawn as single fingers 1.5 and 1 um wide
       (a copy ratio of 1.66 rather than 1.5 at tt), M8 was a single finger
       in another row, and the script had grown into a generator.
     - Serious for matching
     - Each PMOS pair is cross-coupled over two rows of one n-well
       (M6 M7 M7 M6 over M7 M6 M6 M7), so both devices see the same well
       edges. M3:M2 is three and two 0.5/8 units, written unit by unit in
       the schematic. M8 stands beside M0 in its row between dummy
       islands. layout/lr_mirror.py is a floorplan on the shared shapes
       with explicit straps, pins on the edge and a boundary (design note,
       layout).
     - ``signoff run signoff/lr_mirror.toml`` (DRC in KLayout and Magic,
       LVS, copy error at every corner, the well-tie fault), the mirror rows
       of ``signoff run signoff/lissome_ramp.toml`` at every corner, and
       ``make mirror-nets`` (not in CI): extraction costs 2.4 to 2.7 MHz,
       1.1 MHz of it on iin.
   * - DR22
     - Fitted on the ramp port, the dead time already carries -Rz C, so
       adding the planned I Rz term would have put the model 4.2 to 6.4%
       off.
     - Serious for the model
     - The model reads the raw dead time on the array's top plate and holds
       Rz Ctop as its own term, T = tr + tc + td - Rz Ctop.
     - Row model_agreement at every corner; tests/test_rz.py, in which a
       waveform with a known I Rz step at the port gives the raw dead time
       less Rz C within 0.1 ns and the period within 0.1%.
   * - DR23
     - With Rz C matched to the tt dead time, the effective dead time over
       50 to 100 uA is 5.69 ns at ss_cold_lowrc, over the 4 ns budget.
     - Serious for the budget
     - Rz C is set from the raw dead time over the five corners. Three
       values were run. The even split leaves 4.36 ns at ss_cold_lowrc and
       -4.32 ns at ss_hot. With the three cells drawn, a fourth value
       (543 ohm) leaves 4.70 and -4.64 ns (CI run of commit 62d37a1), and
       the design note shows that
       no single
       res_high_po Rz meets 4 ns, since Rz C follows the RC corners (0.75 to
       1.30 of tt) while the raw dead time follows the transistors.
     - conv_sweep's ``dead_eff_ns`` and row nonlinearity at every corner;
       the pending dead_time_effective row with its best figure.
   * - DR24
     - Measured from the ramp port, the switch reads Rz + Ron, 377 to 514
       ohm, and Ron C reads 8 to 14 ns against 0.55 ns, so the check on
       switch settling is lost.
     - Minor
     - integrator_reset reads Ron, Ron C and the restart level on the
       array's top plate and prints Rz and Rz C on their own.
     - integrator_reset (``make blocks``, in CI) at every corner, extracted
       integrator and Rz of 543 ohm: Ron C 0.26 to 0.48 ns, Rz C 10.55 to
       18.24 ns, restart within 0.41 mV.
   * - DR25
     - In a trial counter under d_cosim with Icarus, a module without a
       timescale never toggled over 3.5 us of fout edges, and ngspice
       printed no error. A sim_args file that does not open gives only a
       warning on the input count, with every output at 0.
     - Minor
     - lr_counter carries a timescale of 1 ns / 1 ps. conv_counter fails
       when valid never rises, when fewer than two codes are read or when
       a code bit is unknown, and signoff stops the run when the compiled
       counter is missing.
     - Row counter_code (conv_counter) at every corner: 25, 22, 26, 23 and
       28 counts in each of two gates at tt, ss_cold, ss_cold_lowrc, ss_hot
       and ff_hot, with no error (``make cosim``);
       tests/test_conv_counter.py.
   * - DR26
     - With Rz of 503 ohm the effective dead time is -1.92, -2.42, 4.36,
       -4.32 and 0.38 ns at tt, ss_cold, ss_cold_lowrc, ss_hot and ff_hot.
       Rz C moves from 0.75 to 1.30 of its tt value with the resistor and
       capacitor corners while the raw dead time (10.5 ns at tt) moves with
       the transistors, so the residue spans 8.7 ns, more than the 8 ns
       that the 4 ns budget allows.
     - Minor
     - None in the plan. The budget stands in the pending list with its best
       figure after three recorded attempts at Rz. The nonlinearity that it
       serves is met with margin, 0.71% of full scale at worst against the
       1% budget. A smaller residue needs a dead time that tracks Rz C, or
       a reset with no dead time.
     - conv_sweep's ``dead_eff_ns`` and row nonlinearity at every corner;
       the pending dead_time_effective row.
   * - Jitter band
     - The comparator's noise was integrated to 10 GHz, about two thirds of
       it above the band that the comparator follows, and the
       dynamic-range record treated 1/f noise as a random walk.
     - Minor
     - vn is integrated to the comparator's -3 dB band, read from its own
       noise run; the 10 GHz figure is printed as an upper bound, and the
       datasheet states the 1/f treatment through the gate window.
     - Model bench at every corner (``make model``): 0.053 to 0.065% of the
       period at 10 uA over 70 to 100 MHz, 0.077 to 0.101% as the upper
       bound; tests/test_model.py (gate-window and band integrals).
   * - Model tests
     - collect(), the deck arithmetic, the factor of 2 between one-sided
       and two-sided densities and the range checks on the parameter file
       had no test.
     - Minor
     - Tests with known answers, and parameter files in tests/cases/ that
       are garbled or out of range and must fail.
     - tests/test_model.py and tests/test_model_bench.py (``make test``,
       in CI).
