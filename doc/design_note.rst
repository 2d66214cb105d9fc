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

The mirror, the integrator and the comparator are drawn (section 4), and
every converter bench simulates their extracted netlists, with capacitance
only. The bias cell, the one-shot and the buffer stay schematic with
estimated wire loads on their inner nets (section 9). A figure names the
bench that made it, run as ``signoff sim signoff/lissome_ramp.toml BENCH
--corner CORNER``, and says which cells in it are extracted or schematic
(``--schematic``). Figures of runs made before the integrator and the
comparator were drawn say "extracted mirror, other cells schematic". A
figure from a hand-run deck says so.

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
     - 100/5, 8 fingers
     - L of 5 um for output conductance, W/L of 20 keeps Vdsat under 0.17 V
       at ss_cold. About 500 um2 each for matching. Eight fingers give the
       A B B A A B B A common centroid.
   * - M2, M3
     - 1.8/0.9, equal
     - two and three units of 0.5/8
     - They carry only Ib. The long channel holds the copy with the ramp
       near 0.2 V. M3 sinks 1.5 Ib, which cancels the excess of M1 and M7
       at low input (section 3).
   * - M4, M5
     - 5.3/0.9, gates on the input node
     - 1/2 in two fingers, gates on the Ib line of lr_bias
     - The published connection makes Ib largest at the lowest input and
       highest supply, where the low-current row is judged. Each device is
       two 0.5 um fingers against the sixteen of the Ib-line diode, so Ib
       is about 0.1 uA.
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
   * - Bulk resistor
     - none
     - four res_high_po_0p35 strips of 29.3 um, 120 kOhm
     - Sets the forward bias, 0.35 V at 100 uA with ff transistors, high
       resistors, 70 C and 1.5 V (section 5). Written strip by strip, as
       drawn, so the heads are simulated.
   * - R0
     - 3.7 kOhm
     - res_high_po_0p35, 1 um, about 2 kOhm
     - Zero placed against the node n3 pole. Peaking stays under 0.5 dB.
   * - Wells
     - Bulks on the input node
     - Bulks on vb
     - Each pair (M4/M5, M6/M7) is drawn in one n-well of its own, both
       tied to vb (section 4.2).

The mirror benches give the figures below at every corner, with the
extracted mirror unless the row says schematic. The extracted rows and Ib
come from the CI run of commit 62d37a1 (``signoff run
signoff/lissome_ramp.toml`` and ``make mirror-bias``), and the schematic
rows from ``signoff sim`` with ``--schematic`` on the same mirror. Ib and
the junction current come from mirror_bias, which reads devices by name and
so runs on the schematic only.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - copy error, % (mirror_dc)
     - 1.23
     - 3.40
     - 4.21
     - 1.52
     - 1.27
   * - gain flatness, % (mirror_dc)
     - 0.36
     - 0.47
     - 1.13
     - 0.61
     - 1.06
   * - gain flatness, schematic, % (mirror_dc)
     - 0.36
     - 0.47
     - 1.13
     - 0.59
     - 1.09
   * - forward bias at 100 uA, V (mirror_dc)
     - 0.278
     - 0.290
     - 0.218
     - 0.307
     - 0.262
   * - Ib at 2 uA, uA (mirror_bias)
     - 0.098
     - 0.077
     - 0.077
     - 0.082
     - 0.120
   * - Ib at 100 uA, uA (mirror_bias)
     - 0.270
     - 0.237
     - 0.180
     - 0.234
     - 0.292
   * - bandwidth, MHz (mirror_ac)
     - 35.7
     - 37.5
     - 31.8
     - 33.1
     - 30.3
   * - bandwidth, schematic, MHz (mirror_ac)
     - 38.4
     - 40.0
     - 34.2
     - 35.6
     - 32.8
   * - peaking, dB (mirror_ac)
     - 0.13
     - 0.30
     - 0.07
     - 0.14
     - 0.11

The extracted mirror loses 2.4 to 2.7 MHz of bandwidth to wiring spread over
iin, n3, vb and vss (section 4.3). The stretch goal of 40 MHz is missed at
every corner.

3 Mirror gain flatness
======================

The gain is judged against its 50 uA value from 5 to 100 uA, with the
output held at 0.2 V. Two effects bend it, and they sit at opposite corners.

At ff_hot the gain rises at low input. The drain of M1 (n3, at vdd less the
Vsg of M6) sits 0.18 V above the drain of M0 at 5 uA and 0.08 V below it at
50 uA, and M7's drain sits at the output while M6 is a diode. The nfet's
output conductance in weak inversion does not fall below about 6 %/V however
long the channel. A hand-run deck of one nfet_01v8 at ff and 70 C with
Vgs = 0.5 V gives 7.0 %/V at L of 5 um, 6.2 %/V at 10 um and 6.1 %/V at
20 um. At 5 uA the ratio of M1 to M0 is 1.013 and of M7 to M6 1.011, against
0.997 and 1.007 at 50 uA.

At ss_cold_lowrc the gain falls at high input. The bulk resistor is at its
low corner, so the forward bias is only 0.18 V at 100 uA, n3 sits at 0.20 V
and M1 nears the edge of saturation.

The two ends were closed in the same attempts, each recorded below with its
figure at every corner (mirror_dc, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Start: 100 kOhm bulk resistor, M3 equal to M2
     - 1.25
     - 0.89
     - 1.62
     - 1.35
     - 2.17
   * - 1: M0 and M1 at L of 6 um, M6 and M7 at L of 2 um
     -
     -
     -
     -
     - 1.96 to 1.99
   * - 2: 120 kOhm bulk resistor, M3 sinking 1.5 Ib
     - 0.16
     - 0.46
     - 1.12
     - 0.28
     - 0.88

Attempt 1 cost bandwidth and headroom and raised the forward bias at
ss_cold to 0.28 V, so it was not kept, and it was only run at ff_hot.
Attempt 2 uses two levers. The larger resistor raises the forward bias, so
the Vsg of M6 grows less with the input and n3 stays higher at 100 uA. A
130 kOhm resistor gave 0.96% at ss_cold_lowrc but 0.379 V at the ff,
high-resistor, 70 C, 1.5 V crossing, beyond the bound of section 5, so
120 kOhm was kept. An M3 wider than M2 leaves a small fixed sink of about
0.5 Ib at the output, which cancels most of the low-input excess of M1 and
M7, because that excess and the sink both fall as a share of the input. A
ratio of 1.7 gave 0.50% at ff_hot and 1.10% at ss_cold_lowrc, and a ratio of
1.9 pushed tt to 0.83% the other way. The ratio of 1.5 was kept as the
simpler unit. The same sink lowers f/I at 2 uA, so the converter's
low_current figure fell from 4.40% to 1.76% at tt (conv_sweep, schematic).

These attempts were run with M2 and M3 as single fingers of 1 and 1.5 um,
whose copy ratio is 1.66 rather than 1.5 at tt (a hand-run deck of the two
devices), through narrow-width effects. The redrawn mirror sets the ratio
by three and two 0.5/8 units, which copy at 1.49 (section 4.2). The sink is
thus about 0.16 Ib smaller than in attempt 2, and the flatness rose from
0.16 to 0.36% at tt, from 0.30 to 0.61% at ss_hot and from 0.84 to 1.06%
at ff_hot, with ss_cold and ss_cold_lowrc unchanged (mirror_dc, extracted,
and the same figures on the schematic). In a trial copy of the schematic, a
5:3 ratio of units (1.67) gave back 0.16, 0.47, 1.12, 0.37 and 0.75%. The
3:2 ratio was kept, since the row holds with 0.37 points of margin and the
ratio of equal units is the one that layout matches.

4 Layout
========

The mirror, the integrator and the comparator are drawn, each by a short
klayout.db script of its own under ``layout/`` that ``make layout`` runs
with ``$PYTHON_EXE``. Each script writes build/gds/CELL.gds and the PNG of
its layout under doc/ in about a second. The one-shot, the buffer and the
bias cell stay schematic with estimated wire loads (section 9).

Every cell is judged on its own by ``signoff run signoff/CELL.toml``: zero
DRC errors in the KLayout deck and in Magic, an LVS match, and its locked
row on the extracted cell at every corner (the mirror's copy error, and for
the integrator and the comparator the full-scale frequency of the
converter at 100 uA with that cell extracted and the others schematic).

4.1 Shared shapes
-----------------

The shapes that the cells share are in ``layout/shapes.py``: a MOS finger
row with its contacts and poly gate bars, a tap bar and a tap ring, a
res_high_po strip with the kit's heads, a MIM unit, a via stack, a pin and
a boundary. The kit's KLayout PCells need gdsfactory, so each device is
drawn from its own rectangles. A cell script places these explicitly. Each
port is a pin shape with its label on metal at the cell's edge, and the
inner nets that benches probe are labelled on metal in the top cell. Every
cell has a boundary on the prBoundary layer, equal to its drawn extent.

4.2 Mirror
----------

.. image:: lr_mirror_layout.png

The mirror has an NMOS region at the bottom and a PMOS region above it,
each inside its own p-tap ring on vss. The rows are listed below from the
bottom of the cell.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - 1
     - M2, M3 (unit fingers of 0.5/8, two and three)
     - Units in the order dummy M3 M2 M3 M2 M3 dummy, each on a diffusion
       island of its own, all in one orientation
   * - 2
     - M0, M1 (8 fingers of 12.5/5 each), M8 (2.6/5), R0
     - Finger pairs A B B A A B B A on one diffusion between vss dummies,
       then M8 on an island between two dummy islands, then R0 between
       shorted dummy strips
   * - 3
     - bulk resistor, M4, M5
     - Four 29.3 um strips between two dummy strips, then the M4/M5 pair
       in two rows of one n-well, M4 M5 over M5 M4
   * - 4
     - M6, M7 (40 fingers of 10/1.5 each)
     - Two rows of one n-well, segments of ten fingers in the order
       M6 M7 M7 M6 over M7 M6 M6 M7, a vb dummy finger at each row end

Each PMOS pair is cross-coupled over two rows, so every finger of one device
has a finger of the other at the same place in the other row. Both devices
then see the same neighbours and the same set of distances to the well's
edges, which the old drawing broke by putting M6 in a U-shaped well round
an island well of M7. One n-well serves each pair, since the four bulks are
on vb. The sky130 models have no well-proximity terms, so this symmetry is
physical and the extraction cannot show it.

M3:M2 is set by a count of equal units, not by two widths. The single
fingers of 1.5 and 1 um of the old drawing copied at 1.66 rather than 1.5
at tt (a hand-run deck of M2 and M3 alone), through narrow-width effects.
The units copy at 1.49. The schematic writes each unit as an instance of
its own, since the kit's model of a narrow multi-finger device differs by
about 8% from the same fingers drawn apart, which is what extraction gives.
M8 has the L and orientation of M0 and sits in its row, beside M0's end
pair, between two dummy islands.

PMOS dummies have gate, source, drain and well on vb, and NMOS dummies have
every terminal on vss, so LVS drops them as shorted devices. A dummy at a
drain end sits on an island of its own, because one that shared a drain
would not be shorted.

The source-to-well junctions of M4 to M7 are forward biased by the bulk
drive. One p-tap ring on vss round both wells and the bulk resistor
collects the vertical PNP's collector current, and the NMOS ring stands
4 um below it. Each well has n-taps at both ends and a tap strip between
its two rows, because without the strip the middle of the 72 um M6/M7 rows
is more than 15 um from a tap (Magic's latch-up rule).

Every source and drain region has a 0.4 um met1 stub to a met2 track along
its row, and vertical met3 trunks join the tracks. The table below gives
the worst current densities at 100 uA of input.

.. list-table::
   :header-rows: 1

   * - Strap
     - Layer and width
     - Current
     - Density
   * - vss track of M0/M1
     - met2, 1.0 um
     - 200 uA
     - 0.20 mA/um
   * - vdd track of each M6/M7 row
     - met2, 1.0 um
     - 100 uA
     - 0.10 mA/um
   * - vdd and vss trunks
     - met3, 2.0 um
     - 205 uA
     - 0.10 mA/um
   * - iin, n3 and out trunks
     - met3, 1.0 um
     - 100 uA
     - 0.10 mA/um
   * - drain stub of an M0/M1 finger pair
     - met1, 0.4 um
     - 25 uA
     - 0.06 mA/um

Nets that carry only Ib, the bulk current or a gate use 0.5 um tracks. The
pins vss, iin and out are on met3 at the bottom edge, and vdd and vbib at
the top edge. The inner nets vb, n3 and n2 are labelled on met3 and g0 on
met2, so benches probe the forward bias as v(xdut.vb).

4.3 Extracted mirror
--------------------

The cell measures 121.29 by 69.80 um (8,466 um2, against 14,197 um2 for the
earlier drawing) and has 739 fF of wiring capacitance, against 847 fF
(``signoff run signoff/lr_mirror.toml``). The extracted figures at every
corner are in the table of section 2.

The extracted mirror is 2.4 to 2.7 MHz slower than its schematic. The
bench ``mirror_nets`` (``lissome_ramp/mirror_nets.py``, ``make
mirror-nets``) runs mirror_ac on the extracted mirror, on its schematic and
on the extraction with one net's capacitors removed at a time, and reads
the device capacitance of the schematic at 50 uA by name. The bandwidth
gained by each removal is listed below at every corner, with the
capacitance that each net carries in the extraction. A capacitor between
two nets is removed with either of them, so the gains add up to more than
the whole loss.

.. list-table::
   :header-rows: 1

   * - Removed
     - Extracted, fF
     - tt, MHz
     - ss_cold, MHz
     - ss_cold_lowrc, MHz
     - ss_hot, MHz
     - ff_hot, MHz
   * - nothing (bandwidth)
     - 739
     - 35.69
     - 37.46
     - 31.80
     - 33.09
     - 30.33
   * - every capacitor (schematic)
     - 739
     - +2.66
     - +2.54
     - +2.44
     - +2.52
     - +2.52
   * - iin
     - 109
     - +1.08
     - +1.09
     - +0.88
     - +1.02
     - +0.91
   * - n3
     - 247
     - +1.00
     - +0.90
     - +0.95
     - +0.94
     - +1.01
   * - vb
     - 328
     - +0.63
     - +0.58
     - +0.62
     - +0.59
     - +0.64
   * - vb to vss alone, the n-well's junction among it
     - 232
     - +0.51
     - +0.47
     - +0.51
     - +0.48
     - +0.52
   * - vdd
     - 163
     - +0.53
     - +0.49
     - +0.51
     - +0.51
     - +0.53
   * - out
     - 119
     - +0.18
     - +0.16
     - +0.18
     - +0.17
     - +0.19
   * - n2
     - 50
     - +0.13
     - +0.13
     - +0.11
     - +0.12
     - +0.12
   * - g0
     - 53
     - +0.11
     - +0.16
     - +0.03
     - +0.11
     - +0.04
   * - every capacitor to vss
     - 396
     - +1.07
     - +1.02
     - +0.98
     - +1.00
     - +1.02

No one net holds the loss. The input node iin costs the most, about 1.1 MHz
for 109 fF, and per femtofarad it costs about two and a half times as much
as n3 and five times as much as vb. On n3, 97 fF couples to vdd and 53 fF to
out, most likely along the 0.4 um source and drain stubs beside the gate
poly, which was not confirmed by a run. The schematic's own bandwidth is set
by the devices on the two gate nodes. At 50 uA the gates of M0, M1 and M8
put 5.3 to 5.6 pF on iin, and those of M6 and M7 put 5.0 to 5.3 pF on n3,
against 0.1 to 0.25 pF of wiring on each.

The wells add 2.4 to 2.5 pF of body and junction capacitance on vb (M4 to
M7 at 50 uA, schematic). With the extracted 328 fF and the 120 kOhm bulk
resistor, vb settles in about 0.3 us rather than the 28 ns that the 232 fF
from vb to vss alone would give, which sets the tail of the step response
(section 13).

4.4 Integrator
--------------

.. image:: lr_integrator_layout.png

The 20 MIM units of 24.7 um stand in a 4 by 5 grid at a 26.2 um pitch on
one merged met3 sheet, which is the bottom plate and vss. The array sets
one absolute value, not a ratio, so it has no dummy units. The bottom plate
faces the substrate, so its substrate capacitance lands on vss, and the top
plate (capm and met4) sees only the bottom plate. The top plates are joined
into a mesh by 6 um met4 bridges both ways, and a 9.6 um wide met4 strap
runs 3 um to the switch. The kit's KLayout deck has no rule on a MIM unit's
size, and its older deck flags only shapes over 40 um.

The reset switch stands against the middle row of the array's right edge,
its twelve 7 um fingers sharing one poly gate bar below them. The drains
rise to a wide met1 strap with a met1 to met4 via stack under the top-plate
strap. The sources drop through met2 fingers and via2 into a 10.2 um met3
plane that joins the bottom-plate sheet, so the reset current closes its
loop within a few um of the switch. p-tap bars on vss stand round the
switch on three sides. Rz is one straight 5.73 um res_high_po strip
directly above the switch, its lower head on the drain strap and its upper
head in met1 to the ramp pin. The pins ramp (met1), rst (met2) and vss
(met3) are on the right edge, and top is labelled on met4.

The reset current peaks at 16.0 mA at tt and 18.2 mA at ff_hot (a probe in
the switch drain, in copies of conv_full_scale run by hand in ngspice with
the extracted cell). Its mean is the input current and its RMS value about
0.6 to 0.7 mA, an estimate from the peak and Ron C. The densities at the
ff_hot peak are listed below.

.. list-table::
   :header-rows: 1

   * - Path
     - Width
     - Density at 18.2 mA
   * - each source and drain region, met1 and met2 side by side
     - 0.6 um
     - 5.1 mA/um
   * - drain via stack, 102 via1, 70 via2 and 65 via3
     -
     - 0.28 mA a cut at most
   * - met4 strap to the array
     - 9.6 um
     - 1.9 mA/um
   * - met3 return plane
     - 10.2 um
     - 1.8 mA/um
   * - met4 bridges, half the array through one bridge
     - 6 um
     - 1.5 mA/um at most

The peaks last about one Ron C (0.3 ns), so the mean density sets the
wires' life and the peak only the drop across them.

The cell measures 115.51 by 129.78 um (14,991 um2) and carries 1,185 fF of
extracted wiring capacitance, 1,176 fF of it from top to vss
(``signoff run signoff/lr_integrator.toml``). About 1,025 fF of that is
met4 over met3 under the capm, 84 aF/um2 over 12,200 um2, and about 139 fF
side overlap. The kit's Magic technology places the MIM layer out of the
metal order on purpose, so the extraction does not let the capm shield the
met4 plate from the met3 plate. In silicon the capm lies between them. The
kit's own MIM cell has the same full met4 plate, so the plate was kept and
the extraction is simulated as it is. It lowers full scale by 4.0% and
raises Rz C by 4.7% against the schematic. The table below compares the
integrator bench on both netlists at tt (``signoff sim
signoff/lissome_ramp.toml integrator_reset --corner tt``, with and without
``--schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Ron, Ohm
     - 11.75
     - 11.75
   * - Ron C, ns
     - 0.291
     - 0.305
   * - Rz, Ohm
     - 503.2
     - 503.2
   * - Rz C, ns
     - 12.45
     - 13.04
   * - array capacitance, pF
     - 24.74
     - 25.92
   * - injected charge, fC
     - 51.7
     - 53.9
   * - restart level, mV
     - -0.34
     - -0.33

Capacitance extraction leaves out the contacts' resistance. A run of
Magic's resistance extraction from a copy of the configuration with
parasitics "rc", outside the sign-off, adds 4.4 to 4.7 Ohm in series with
the switch, most of it at each finger's contacts. That gives Ron C of
0.43 ns at tt and 0.62 ns at ss_hot, with a restart level of 1.14 mV,
against the plan's 0.55 ns and 1 mV. The same netlist holds resistors of up
to 169 MOhm on the gate net, so these figures are indicative. The vss pin
and return plane changed Ron by under 0.3 Ohm, and doubling the contact
columns in a trial copy gained 0.4 Ohm. A wider switch would close the gap
at the cost of charge injection and of the one-shot's load.

4.5 Comparator
--------------

.. image:: lr_comparator_layout.png

The resistors fill the left of the cell as one row of 33 res_high_po
strips of 0.35 by 50 um at a 1 um pitch: a dummy, the divider's 8 strips
from vdd and 20 to vss joined at alternate ends, a dummy, the loads xra and
xrb side by side, and a dummy. The loads thus stand between dummies with
the same neighbours on both sides. The dummies are shorted by met1 along
their bodies to a p-tap bar under the row. Every strip is one instance of
res_high_po_0p35 in the schematic, so the heads are simulated and the
divider's ratio stays exactly 20 to 28.

The transistors form a column on the right, listed below from the top.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Arrangement
   * - preamplifier pair
     - xpa, xpb (8 fingers of 10/0.2 each)
     - Finger pairs A B B A A B B A between shorted dummies, in an n-well of
       their own on the divider node well, n-tap along the top
   * - preamplifier tail
     - xpt (8 fingers of 10/0.5)
     - One row in a vdd well, the pair's finger height
   * - second-stage pair and hysteresis
     - xm1, xm2 (4 fingers of 3/0.15 each); xh1, xh2
     - A B B A finger pairs between dummies, in a well on tail with an
       n-tap on each side; the hysteresis source and switch in a vdd well
       beside them
   * - second-stage tail
     - xmt (4 fingers of 10/0.5)
     - One row in a vdd well
   * - loads and copies
     - xm3 to xm6 (2 fingers of 1/0.7 each)
     - One row xm3 xm5 xm6 xm4 between dummies, symmetric about its centre
   * - pfet mirror, level stage and output inverters
     - xmp1, xmp2, xmp3, xm7, xm10, xmp4, xm11, xmp5
     - xmp1 and xmp2 side by side with dummies, the well running 3 um past
       each; the inverters' pfets and nfets facing each other across one
       gate line

Wells on different nets stand at least 1.27 um apart. Drawing changed some
finger counts but no W or L: xpt has 8 fingers so that it shares the pair's
row height, xm1 and xm2 have 4 each to form A B B A finger pairs, and xh1
has 4 fingers of 2 um to fit beside them. The junction areas and
perimeters in the schematic are those drawn, with a shared source split
evenly between its two devices. The pairs use 0.23 um met1 stubs over their
sources and drains, rather than 0.4 um, to cut the coupling between drain
and source wiring. The cell draws about 29 uA at tt, so no strap is widened
for current, and every strap is at least 0.26 um of met1 or 0.32 um of
met2.

The pins inp, inm, vbp, out and ibias are on the right edge, vdd on the top
and vss on the bottom. ibias drives no device and is drawn as an
unconnected pin, so that the cell keeps the converter's port list. The
inner nets well, ptail, drain1, drain2, prep, prem and tail are labelled on
met2.

The cell measures 51.94 by 57.50 um (2,986 um2) and carries 179 fF of
extracted wiring capacitance (``signoff run signoff/lr_comparator.toml``).
The largest nets are vss (76 fF), vdd (63 fF), ptail (47 fF), well
(24 fF), prem (22 fF), prep (20 fF), tail (18 fF) and vbp (17 fF). Those of
the later stages are small, with drain1 and drain2 at 7 to 8 fF and gain,
mirror and level at 1.4 to 2.8 fF.

The drawn wiring slows the comparator. The table below gives its delay
(comparator_delay, ``signoff sim signoff/lissome_ramp.toml comparator_delay
--corner C``) on three netlists. The schematic with estimated loads is that
of the earlier commit f5c7134.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic as drawn, no wire loads
     - Schematic with estimated loads
     - Extracted
   * - tt
     - 4.53 ns
     - 5.40 ns
     - 6.96 ns
   * - ss_cold_lowrc
     - 4.99 ns
     - 6.01 ns
     - 7.62 ns

The extracted netlist with every wiring capacitor removed gives 4.53 ns
again, so the whole rise is capacitance. The table below gives the delay at
tt with one group of nets' capacitors removed at a time, in copies of the
tt run rerun by hand in ngspice.

.. list-table::
   :header-rows: 1

   * - Removed
     - Delay
     - Saving
   * - prep and prem
     - 5.91 ns
     - 1.05 ns, 0.56 ns of it their coupling to ptail
   * - gain
     - 5.93 ns
     - 1.03 ns, from 2.8 fF on a high-impedance node
   * - tail and ptail
     - 6.30 ns
     - 0.66 ns, overlapping the coupling above
   * - drain1 and drain2
     - 6.68 ns
     - 0.28 ns
   * - level
     - 6.69 ns
     - 0.27 ns
   * - mirror
     - 6.79 ns
     - 0.17 ns
   * - outb and hsrc
     - 6.82 ns
     - 0.14 ns

The coupling of prep and prem to ptail, about 13 fF each, comes from the li
and met1 that run along every source and drain of the 80 um pair. Cutting
it needs contacts along only part of each finger, which the shared finger
row does not draw. The hysteresis is 25.5 mV extracted against 24.3 mV on
the schematic at tt.

5 Well forward bias at 70 C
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

The forward-biased source area is 122.1 um2 (60.9 um2 for each of M6 and
M7 and 0.145 um2 for each of M4 and M5, whose pairs share one source region
a row in the redrawn mirror). The 10 nA bound is reached at
82 pA/um2, which is 0.38 V. The design bound is 0.35 V at 100 uA and 70 C,
where the estimate is 3 nA, which leaves 30 mV for the spread of M8's
current and of the resistor.

The bias is M8's current times the res_high_po resistor, so the bound is
checked with the resistor at its high corner, at ss_hot and at the crossing
of ff transistors with high resistors at 70 C and 1.5 V. The table below
gives the bias at 100 uA (mirror_dc, extracted) and the junction current of
the MOS models (mirror_bias, schematic).

.. list-table::
   :header-rows: 1

   * - Case
     - Forward bias, V
     - MOS junction current, nA
     - PNP estimate, nA
   * - ss_hot
     - 0.306
     - 0.31
     - 0.7
   * - ff_hot (resistors low)
     - 0.262
     - 0.10
     - 0.2
   * - ff, high resistors, 70 C, 1.5 V (``make crossings``)
     - 0.344
     - 0.91
     - 2.5

The comparator's preamplifier pair also sits in a forward-biased well, tied
to a 0.71 vdd divider (section 8). The table below gives its source-to-well
bias with the input at the trip level and at 0.45 V, the MOS junction current
and the PNP estimate for the pair's 29 um2 of source (comparator_well,
schematic, ``make comparator-well``). The bias is largest at ss and 0 C, as
expected, but the currents there stay near a picoampere. The largest
current is at ss_hot, 53 pA of junction current and 0.22 pA from the PNP.
At ff_hot the junction is reverse biased.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias at the trip level, V
     - Bias at 0.45 V, V
     - Junction current, fA
     - PNP estimate, fA
   * - tt
     - 0.099
     - 0.115
     - 876
     - 0.91
   * - ss_cold
     - 0.221
     - 0.236
     - 1475
     - 1.75
   * - ss_cold_lowrc
     - 0.219
     - 0.234
     - 1412
     - 2.21
   * - ss_hot
     - 0.101
     - 0.117
     - 53029
     - 218
   * - ff_hot
     - -0.058
     - -0.041
     - 2038
     - 4.55

6 Dead time
===========

The dead time is budgeted at 7 ns. It is the comparator delay (1.5 ns), the
one-shot's input delay (0.5 ns) and the 5 ns reset pulse. The table below
compares the budget with the block benches at tt, with the comparator and
the integrator extracted (``make blocks`` in the CI run of commit 62d37a1).

.. list-table::
   :header-rows: 1

   * - Term
     - Budget, ns
     - tt, ns
     - Bench
   * - Comparator delay, 4 mV/ns ramp
     - 1.5
     - 6.96
     - comparator_delay
   * - One-shot input delay
     - 0.5
     - 0.29
     - oneshot_pulse
   * - Reset pulse
     - 5
     - 4.97
     - oneshot_pulse
   * - Sum
     - 7
     - 12.22
     -

The comparator is the term over budget (section 8), and the one-shot is
within its budget at every corner (section 7). The reset switch is listed
below at every corner (integrator_reset, extracted integrator, ``make
blocks`` in the same run). It is read on the array's top plate, since the ramp port reads
Rz + Ron.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Switch on-resistance, ohm
     -
     - 11.8
     - 14.1
     - 14.1
     - 16.7
     - 11.4
   * - Ron C, ns
     - 0.55
     - 0.30
     - 0.41
     - 0.32
     - 0.48
     - 0.26
   * - Restart level after 4 ns, mV
     - within 1
     - -0.33
     - -0.22
     - -0.34
     - -0.04
     - -0.41
   * - Injected charge, fC
     - 100
     - 54
     - 47
     - 47
     - 49
     - 61

The switch was sized for 17 ohm at ss_hot, so it is 12 ohm at tt rather than
the 25 ohm first planned. Its off leakage at 0.45 V stays under 0.04 nA at
every corner, against 10 nA. Capacitance extraction leaves out the
contacts' resistance, which adds about 4.5 ohm (section 4.4).

Dead-time cancellation
----------------------

The raw dead time, 12.0 ns at tt with the drawn cells, bends the transfer
curve by about (I Td / Q) / 6 of full scale. On 15 inputs evenly spaced
from 2 to 100 uA the bow was 1.52% at tt and 2.12% at ss_cold_lowrc before
the change (schematic comparator and integrator), so the nonlinearity row
kept only 15% of its limit. A res_high_po resistor Rz sits in
lr_integrator between the ramp port and the array's top plate (net
``top``), and the reset switch shorts the array alone. The comparator sees
the array voltage plus I Rz, so each trip comes Rz C early and

    T = C (Vtrip - I Rz) / I + Td = C Vtrip / I + (Td - Rz C)

Rz is a sky130_fd_pr__res_high_po_5p73 cell, 8.3 um long, because a 0.35 um
strip of 500 ohm would be shorter than its own heads. Rz C follows the
resistor and capacitor corners, from 0.75 to 1.30 times its tt value, while
the raw dead time follows the transistors. A single Rz therefore cannot
cancel the dead time at every corner. It is sized so that the effective
dead time Td - Rz C is split evenly between its extremes, ss_cold_lowrc
(slow transistors, low RC) and ss_hot (high RC).

The table below gives Rz and Rz C (integrator_reset, ``make blocks``) and
the effective dead time (``dead_eff_ns`` of conv_sweep, the intercept of the
period against 1 / I over 51 to 100 uA), with the mirror, the integrator
and the comparator extracted, from the CI run of commit 62d37a1 (``signoff
run signoff/lissome_ramp.toml`` and ``make blocks``). The raw dead time is
the effective one plus Rz C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Rz, ohm
     - 
     - 543
     - 609
     - 458
     - 629
     - 475
   * - Rz C, ns
     - 
     - 14.07
     - 17.65
     - 10.55
     - 18.23
     - 10.94
   * - Raw dead time, ns
     - 7
     - 12.00
     - 15.00
     - 15.25
     - 13.60
     - 11.28
   * - Effective dead time, ns
     - within 4
     - -2.07
     - -2.64
     - 4.70
     - -4.64
     - 0.34
   * - Nonlinearity, % FS
     - 1
     - 0.34
     - 0.38
     - 0.72
     - 0.65
     - 0.11

Four values of Rz were tried, each run with conv_sweep on the 15-input grid
at the corners named. Attempts 1 to 3 were made with the mirror extracted
and the other cells schematic. The drawn comparator added 1.6 ns of delay
and the drawn array 4.7% of capacitance (section 4), which moved attempt 3
to the row marked "3, drawn cells" (commit 37a956a). Attempt 4 re-centred
Rz for the drawn cells.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rz C at tt
     - Effective dead time, ns
     - Nonlinearity, % FS
   * - 1: l = 6.8 um (458 ohm), near the raw dead time at tt
     - 11.33 ns
     - -0.81 (tt), -1.06 (ss_cold), 5.17 (ss_cold_lowrc), -2.86 (ss_hot),
       1.23 (ff_hot)
     - 0.18, 0.18, 0.84, 0.43, 0.27
   * - 2: l = 7.1 um (475 ohm), the middle of the raw dead time's range
       over the corners (10.0 to 13.6 ns)
     - 11.75 ns
     - 4.89 (ss_cold_lowrc), -3.43 (ss_hot); the other corners not run
     - 0.79, 0.50
   * - 3: l = 7.6 um (503 ohm), the effective dead time split evenly
     - 12.45 ns
     - -1.92, -2.42, 4.36, -4.32, 0.38
     - 0.34, 0.36, 0.71, 0.63, 0.14
   * - 3, drawn cells
     - 13.05 ns
     - -1.04, -1.36, 5.47, -3.34, 1.16
     - 0.20, 0.22, 0.83, 0.48, 0.25
   * - 4: l = 8.3 um (543 ohm), split evenly again with the drawn cells
     - 14.07 ns
     - -2.07, -2.63, 4.71, -4.64, 0.38
     - 0.34, 0.38, 0.72, 0.65, 0.12

The attempts ran with trapezoidal integration and 0.5 ns steps. The CI run
of commit 62d37a1 integrates by Gear (section 12), and gives attempt 4 the
figures of the first table of this section. Attempt 4 is kept. In the CI run the effective dead time misses the 4 ns
budget by 0.70 ns at ss_cold_lowrc and 0.64 ns at ss_hot, and it stands in
the pending list with that figure. The miss follows from the corners alone.
With k the ratio of Rz C to its tt value (0.750 at low RC and 1.296 at high
RC), the budget needs Rz C at tt of at least (15.25 - 4) / 0.750 = 15.0 ns
for ss_cold_lowrc and at most (13.60 + 4) / 1.296 = 13.6 ns for ss_hot, so
no single Rz meets it. A shorter raw dead time (a faster comparator) is the
way to the budget, since it shrinks Rz C and its corner spread with it. The
nonlinearity budget of 1% that the effective dead time serves is met at
every corner, at 0.72% at worst.

The other budgets of the cancellation hold at every corner. The table below
gives conv_reset, the converter at 100 uA around resets 2 to 5 (``make
blocks`` in the same CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - I Rz across Rz, mV
     -
     - 52.6
     - 57.8
     - 42.9
     - 60.9
     - 46.5
   * - Ramp peak, V
     - I Rz + 0.45
     - 0.428
     - 0.429
     - 0.434
     - 0.429
     - 0.428
   * - Top plate at the end of each reset, mV
     - within 1
     - 0.10
     - 0.43
     - 0.17
     - 0.76
     - 0.53
   * - Ramp port during each reset, mV
     - under the lower threshold
     - 57.9
     - 63.2
     - 47.4
     - 67.8
     - 51.5
   * - Resets with cmp still high at release
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The nonlinearity row is read on conv_sweep's 15 evenly spaced inputs.
``make nl-grid`` adds the 14 midpoints (conv_sweep_mid) to the same runs
and fits the 29 inputs again. The table below, from its commands on commit
a768076 with the three cells extracted, shows that the finer grid moves
the figure by at most 0.031% of full scale, under the 0.05% that would call
for more inputs.

.. list-table::
   :header-rows: 1

   * - Nonlinearity, % FS
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - 15 inputs (conv_sweep)
     - 0.344
     - 0.380
     - 0.721
     - 0.654
     - 0.124
   * - 29 inputs
     - 0.365
     - 0.398
     - 0.751
     - 0.685
     - 0.136
   * - Change
     - 0.021
     - 0.018
     - 0.030
     - 0.031
     - 0.012

During a reset the mirror's output flows through Rz and the switch, so the
ramp port sits at I (Rz + Ron), 47 to 68 mV, well under the comparator's
lower threshold near 0.38 V, and cmp has fallen before every release. The
top plate at release is the switch's I Ron less its settling, under 1 mV.

7 Reset one-shot
================

The one-shot departs from the plan's rst = latch OR cmp. That form stretches
rst to the width of cmp, so a 20 ns cmp would give a 20 ns reset, which
contradicts the 4 to 6 ns required for every cmp width. In lr_oneshot a NAND
latch is set by the cmp level only while a hold-off signal (armed) is high.
The timer clears the latch by pulling armed low, and armed recovers over about
30 ns. A long cmp therefore gives one pulse. A cmp held high, as at start-up
with the capacitor above the trip level, fires again every 35 ns and empties
the capacitor.

The timer charges an nfet gate of 21.6 um2 (L of 1 um) from ground on about
16 uA, copied from the ibias line through a short-channel pfet switch. A gate
capacitor follows the transistor corner and not the capacitor corner. Its
charge up to the trip level is about 12% lower at ss and 0 C than at ff and
70 C, which offsets the slower gates around it. The first timer, a 7.1 um MIM,
followed the capacitor corner and gave 3.40 ns at ff_hot and 6.95 ns at
ss_cold. pbias is held to vdd by 0.5 pF, because each timer edge swings the
current source's drain by about 0.6 V and would otherwise move the timer
current by up to half. The trip ends the pulse through nand(q, ndone) in two
gates, and the latch is cleared afterwards. The switch and the timer reset
follow the latch, so the timer runs past its trip until the latch has
cleared.

The table below gives the one-shot figures at every corner (oneshot_pulse,
schematic), with rst and cmp loaded as in the converter. The pulse is given
after a 1 ns and a 20 ns cmp, and the hold-off is the gap before a cmp held
high fires the one-shot again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Pulse after 1 ns cmp, ns
     - 4 to 6
     - 4.97
     - 5.78
     - 5.71
     - 5.32
     - 4.98
   * - Pulse after 20 ns cmp, ns
     - 4 to 6
     - 4.97
     - 5.77
     - 5.71
     - 5.32
     - 4.98
   * - Pulse at 1.3 V, ns
     - 4 to 6
     - 5.14
     - 5.78
     - 5.71
     - 5.32
     - 4.84
   * - Pulse at 1.5 V, ns
     - 4 to 6
     - 4.95
     - 5.21
     - 5.14
     - 5.17
     - 4.98
   * - cmp to rst, ns
     - 0.5
     - 0.29
     - 0.46
     - 0.46
     - 0.40
     - 0.21
   * - Hold-off, ns
     -
     - 32.8
     - 39.9
     - 33.4
     - 39.6
     - 29.5
   * - One-shot current at 10 MHz, uA
     - 10
     - 7.7
     - 7.3
     - 7.3
     - 7.4
     - 8.8
   * - fout rise into 1 pF, ns
     - 1 at ss_hot
     - 0.68
     - 1.14
     - 1.14
     - 0.88
     - 0.49

The pulse spans at least seven Ron C time constants of the switch at every
corner (3.25 ns at ss_hot). The fout edge is 1.14 ns at ss and 0 C, slower
than at ss_hot, where the buffer's budget is set.

8 Comparator
============

The comparator is a preamplifier followed by a two-stage comparator. The
preamplifier is a pfet_01v8 pair (W of 80 um, L of 0.2 um) loaded by two
res_high_po resistors of about 50 kOhm to vss, on 20 uA from the vbp line.
Its n-well sits on a res_high_po divider at 0.71 vdd, which forward biases
it by up to 0.24 V at ss and 0 C and keeps the tail saturated there with the
input at 0.45 V. The preamplifier's gain divides the offset of the stage that
follows and multiplies the ramp slope that stage sees. The second stage is a
short pfet pair with diode loads, 1:1 mirrors into a gain node and an
inverter, with its well on its own tail.

Hysteresis is made in the preamplifier. A 2 uA current from the vbp line is
switched into the inm-side load only while the output is high, so the upper
threshold stays on the trip level and only the lower threshold moves.

The first comparator, a short pair (12/0.15) with diode loads and small
mirrors, had a trip-level offset of about 22 mV sigma, and that offset was
the converter's gain spread (section 15). Its small second-stage mirrors
contributed most of it, because the diode-loaded first stage had a gain near
1 to 3. With the comparator's mismatch switched off in a hand-run converter
deck, f at 20 uA spread by 0.67% sigma, which is the mirror's share.

The table below gives the comparator figures at every corner. Delay,
thresholds, hysteresis and current come from comparator_delay on the
extracted comparator (commit after a768076 with the hysteresis source of
section 16, ``signoff sim signoff/lissome_ramp.toml comparator_delay``). The
offset is the sigma of the upper threshold over 30 mismatch samples
(``--samples 30``) on the schematic with estimated wire loads, not rerun
on the drawn cell. The tail margins come from comparator_well on the
schematic as drawn (``make comparator-well`` in the CI run of commit
62d37a1), since it reads devices by name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Delay, 4 mV/ns ramp, ns
     - 1.5
     - 6.96
     - 8.07
     - 7.62
     - 7.84
     - 6.18
   * - Delay on the schematic with estimated loads, ns
     - 1.5
     - 5.40
     - 6.31
     - 6.01
     - 6.11
     - 4.77
   * - Upper threshold, mV
     - 400
     - 399.9
     - 400.0
     - 399.5
     - 399.8
     - 400.2
   * - Offset, mV sigma (schematic)
     -
     - 3.87
     - 3.78
     -
     -
     - 4.21
   * - Hysteresis, mV
     - 10 to 20
     - 16.8
     - 17.6
     - 17.9
     - 17.6
     - 17.4
   * - Current, uA
     - 35
     - 28.7
     - 24.2
     - 24.7
     - 28.0
     - 34.0
   * - Preamplifier tail margin, input at 0.45 V, V (schematic)
     -
     - 0.213
     - 0.069
     - 0.071
     - 0.175
     - 0.388
   * - Second-stage tail margin, input at the trip level, V (schematic)
     -
     - 0.268
     - 0.087
     - 0.167
     - 0.169
     - 0.498

Every tail follows the vbp line of lr_bias, so the comparator current spreads
with a sigma of about 2 uA over mismatch. At ff_hot the 30 samples span 29.6
to 36.9 uA, so some exceed the 35 uA budget, while the converter's supply row
at tt keeps its margin (section 15).

The attempts on offset and delay are recorded below (comparator_delay at tt,
schematic, unless noted). Attempts 1 and 2 ran in hand-run decks without the
inner wire loads, against 3.74 ns for the first comparator there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset, mV sigma
     - Delay, ns
   * - Start: the first comparator
     - 22
     - 5.00 (3.74 before the wire loads)
   * - 1: pair of 48 um, then of 96 um with 1:1 mirrors (hand-run)
     - 15.8, 4.0
     - 4.2, 9.0
   * - 2: large pair with a current-mirror load, then a folded cascode
       (hand-run)
     - 2.8
     - 8.2 to 8.9
   * - 3: resistor-loaded preamplifier on a low-threshold pair
     - 3.34
     - 4.84 (5.58 worst)
   * - 4: the same on pfet_01v8, L of 0.15 um, well on the source
     - 5.41
     - 4.96 (5.83 at ss_cold)
   * - 5: L of 0.2 um, 50 kOhm loads, well on the 0.71 vdd divider (kept)
     - 3.87
     - 5.40 (6.31 at ss_cold)

Attempt 3 used pfet_01v8_lvt, which is not among the converter's devices, so
it was rebuilt on pfet_01v8. The delay stays over its budget, and the dead
time that it feeds is carried by the model. A regenerative second stage is
the next candidate.

Drawn, the comparator is 1.6 ns slower at tt than its schematic with
estimated loads, and 2.4 ns slower than the same schematic without them
(section 4.5). Most of the rise sits on prep, prem and gain, so contacts
along only part of each preamplifier finger and a shorter gain node are
the layout's levers. Neither was tried.

9 Estimated wire loads
======================

The cells that stay schematic carry estimated wire loads, as plain
capacitors to vss, on every inner net that sets a delay or a width. Each
estimate is the route's length in met1 at about 0.1 fF/um, with about 0.1 fF
for each via or contact, and its basis is written beside the capacitor. The
nets between blocks are loaded in lr_converter. The drawn mirror,
integrator and comparator carry none, because their extracted netlists hold
their own wiring. The table below lists the loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets and loads
   * - lr_oneshot
     - setb 1.5 fF, q 2 fF, qn 1 fF, drive 2.5 fF, timer 2 fF, done 1.5 fF,
       ndone 1.5 fF, armed 3 fF
   * - lr_buffer
     - mid 3 fF
   * - lr_converter
     - ramp 30 fF, rst 40 fF, cmp 10 fF, iin 20 fF, vtrip 20 fF, ibias
       30 fF, vbp 20 fF, vbib 15 fF, fout 20 fF

The estimates fell short where they were checked against a drawing. The
comparator's eleven loads came to 24 fF, and its extraction holds 179 fF,
most of it on vss, vdd, ptail and the preamplifier's nodes, so its delay
rose from 5.40 to 6.96 ns at tt (section 4.5). The integrator's two loads
were 9.4 fF against 1.19 pF extracted, nearly all of it met4 over met3
under the MIM layer (section 4.4). The one-shot's loads have not been
checked against a drawing.

10 Range crossings
==================

The locked corners pair ss with high resistors and capacitors and ff with low
ones. ``make crossings`` runs each block's shortest bench once at the other
crossings that the specification's ranges allow, from
crossings/lissome_ramp_crossings.toml, which lies outside signoff/ so that CI
does not run it. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply, V
     - Temperature, C
   * - x_ss_cold_13
     - ss
     - nominal
     - 1.3
     - 0
   * - x_ff_hot_13
     - ff
     - nominal
     - 1.3
     - 70
   * - x_ff_hot_15_rchigh
     - ff
     - high
     - 1.5
     - 70
   * - x_ss_hot_13_rclow
     - ss
     - low
     - 1.3
     - 70
   * - x_sf_27_14, x_fs_27_14 (mirror only)
     - sf, fs
     - nominal
     - 1.4
     - 27

Every block works and every row holds at every crossing. The only miss is
the stretch goal of 40 MHz of mirror bandwidth. The figures are listed below
(``make crossings`` with Rz in place, mirror extracted, other blocks
schematic). Fast transistors with high resistors and capacitors
(x_ff_hot_15_rchigh) give the largest Rz C against the shortest raw dead
time, so the bow turns over there, at 0.85% of full scale, still within the
1% budget of the cancellation.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - x_ss_cold_13
     - x_ff_hot_13
     - x_ff_hot_15_rchigh
     - x_ss_hot_13_rclow
   * - Mirror copy error, % (mirror_dc)
     - 3.80
     - 1.28
     - 1.00
     - 1.83
   * - Mirror gain flatness, % (mirror_dc)
     - 0.74
     - 0.29
     - 0.79
     - 0.40
   * - Forward bias at 100 uA, V (mirror_dc)
     - 0.255
     - 0.304
     - 0.344
     - 0.231
   * - Mirror bandwidth, MHz (mirror_ac)
     - 34.8
     - 32.4
     - 34.9
     - 27.5
   * - Mirror peaking, dB (mirror_ac)
     - 0.08
     - 0.11
     - 0.36
     - 0.08
   * - Comparator delay, ns (comparator_delay)
     - 6.16
     - 4.93
     - 5.08
     - 5.77
   * - Hysteresis, mV (comparator_delay)
     - 17.3
     - 17.7
     - 17.3
     - 17.8
   * - Reset pulse, ns (oneshot_pulse)
     - 5.75
     - 4.88
     - 5.05
     - 5.26
   * - Switch Ron C, ns (integrator_reset)
     - 0.35
     - 0.34
     - 0.32
     - 0.36
   * - Rz C, ns (integrator_reset)
     - 12.29
     - 12.74
     - 16.27
     - 9.59
   * - Full scale, MHz (conv_sweep)
     - 9.50
     - 10.02
     - 9.29
     - 10.75
   * - Nonlinearity, % FS (conv_sweep, 15 inputs)
     - 0.18
     - 0.41
     - 0.85
     - 0.38
   * - f/I against 20 uA, % (conv_sweep)
     - 0.23
     - 0.18
     - 0.08
     - 0.92

At sf and fs, 27 C and 1.4 V the mirror gives 1.51% and 1.12% of copy
error, 0.27% and 0.10% of flatness and 35.2 and 35.4 MHz of bandwidth.

11 Model of errors and noise
============================

The model (``lissome_ramp/model.py``) describes one period as a ramp, a
comparator delay and a reset. The ramp node, with capacitance C(V), is
charged by the mirror's output Iout(I, V) from 0 V to the comparator's
rising threshold Vth. Rz (lr_integrator) lies between the ramp port, which
the mirror and the comparator see, and the array's top plate, so on a ramp
of slope s the port stands Rz Ctop s over the top plate, Ctop being the
array behind Rz. The comparator therefore trips Rz Ctop early. The model
takes

* Q = integral of C(V) dV from 0 to Vth, the charge per period,
* tr = integral of C(V) / Iout(I, V) dV from 0 to Vth, the ramp time,
* T = tr + tc(s) + td(I) - Rz Ctop, with s = Iout(I, Vth) / C(Vth) the
  slope at the trip,

and f = 1 / T. td is the raw dead time, read on the top plate, so it holds
no Rz term, and Rz Ctop is a term of its own, written once beside its code.
A dead time read on the port already carries -Rz Ctop and is never combined
with it (``tests/test_rz.py`` builds both waveforms with a known I Rz step;
at 100 uA the port's reading is spoilt as well, since its I Rz step of
50 mV falls inside the 30 to 120 mV band of the restart line). Ctop, not C, multiplies
Rz: the port's own capacitance, about 0.5 pF, moves with the port and
charges no earlier. Q / tr is the ramp-averaged output current, the
mirror's gain times the input plus its offset. The hysteresis only lowers
the falling threshold, and the overshoot during the comparator delay is
discharged within the dead time, so neither enters Q (design review DR12).

Every parameter comes from a block run at the same corner, made by the
command bench ``model`` (``lissome_ramp/model_bench.py``) through signoff's
header and cell netlist, with the extracted mirror. The decks are in
``bench/model/`` and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit
     - Parameter
   * - reset_loop
     - The converter's loop: mirror and lr_bias fed as in conv_fixture
       (1 GOhm and 1 pF source, sensed at the pin), integrator, comparator,
       one-shot and buffer, wire loads as in lr_converter, at 0.5 and 2 to
       100 uA with conv_sweep's step
     - Vth from the 0.5 uA ramp (the port's line at the cmp edge). The
       comparator delay tc on the port, from its crossing of Vth to cmp at
       half supply on the second trip, against the slope there. The raw
       dead time td on the top plate (xint.top), from the first cmp edge to
       the point where the line of the next ramp (30 to 120 mV) crosses
       0 V, against the pin current measured in the run
   * - integrator_rz
     - lr_integrator with its switch on and 50 uA into the port (DC)
     - Rz, the drop from the port to the top plate over the current
   * - ramp_current
     - Mirror, lr_bias and integrator with the ramp held at 13 levels from
       0 to 0.44 V
     - Iout(I, V) over 0.1 to 110 uA of pin current (DC)
   * - ramp_cap
     - The same with the comparator's input attached, the top plate probed
     - C(V) and Ctop at 12 levels and 2, 10, 50 and 100 uA, from the
       admittance at I / 10 pC, near the inverse ramp time
   * - mirror_noise
     - The ramp_current fixture with the ramp held at 0.2 V
     - Output current density at 2, 10, 50 and 100 uA from 1 Hz (.noise)
   * - comparator_noise
     - Comparator with its input 10 mV under Vth, from 1 Hz
     - Input-referred density, and the band the comparator follows
   * - converter
     - lr_converter in the conv_sweep fixture at 2, 10, 50 and 100 uA,
       with conv_sweep's run length and step
     - The transistor frequencies that the model is judged against

Near 1/tr the port's admittance is no longer a capacitance: at 100 uA and
10 MHz, w Rz Ctop is 0.78, and Im(Y) / w reads 15.9 pF at tt for a node of
25.3 pF. C is therefore read with the top plate probed, not from the
impedance: the current into the array is (Vport - Vtop) / Rz, with Rz from
integrator_rz (the kit's res_high_po has no voltage coefficient, so its DC
and small-signal values agree), Ctop = Im(Itop / Vtop) / w, and the rest of
the port current gives the port's own capacitance, Cport = Im(Iport -
Itop) / w, leaving the mirror's output conductance in the real part. On a
ramp both nodes move together, so C = Cport + Ctop. The impedance,
-1 / (w Im Z), reads 25.08 pF there, 0.7% low, because Cport sits across
it. At tt Ctop is 24.76 pF at every input and level, and Cport 0.42 to
0.50 pF, the part of the mirror's output that follows near 1/tr. C at 50 uA
and 0.4 V is 25.261 pF against 25.204 pF read at 100 kHz before (+0.23%).

The dead time is read with the mirror in the loop. After each release the
mirror's n3 node returns a kick: at tt the top plate starts 1.5 times
steeper than its later slope at 2 uA and 1.1 times at 50 uA, and settles
within about 0.3 us and 15 ns. The
bench current source of the earlier reset_loop missed it, and read td
0.71 ns long at 50 uA, 7.5 ns at 10 uA and 51 ns at 2 uA (the same deck
with the top plate saved, hand-run at tt). The raw td at tt is -18.1 ns at
2 uA, 3.2 ns at 10 uA, 5.46 ns at 50 uA and 5.32 ns at 100 uA: at low input
the kick and the restart offset (about -1 mV) add a charge of some tens of
fC, which costs q / I. The model interpolates td in 1/I of the input and
continues it as a line in 1/I under 2 uA. The delay is interpolated in log
slope and held at its end values outside the runs.

The parameter file (``model_params.json``) is checked on loading: shapes,
ascending grids, finite numbers, positive capacitances and currents, a
non-negative Rz and delay, Ctop no larger than C, a comparator band inside
its noise run, and a dead time and an Rz Ctop each shorter than a period at
the smallest input. ``tests/cases/model_params_garbled.json`` and
``model_params_out_of_range.json`` must fail with the key named.

Agreement
---------

The table below gives the model bench at each corner: tt from ``signoff
sim signoff/lissome_ramp.toml model --corner tt --out build/model_runs/tt``,
the other four from ``signoff sim signoff/lissome_ramp.toml model --corner
ss_cold,ss_cold_lowrc,ss_hot,ff_hot -j 2 --out build/model_runs/corners``,
both on this section's working copy. The transistor figure is the converter
with the extracted mirror and the other blocks as schematics. Errors are
the model's, signed, against the transistor frequency at the pin current
measured in the converter run; f50_error_pct is the locked row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Vth, V
     - 0.39873
     - 0.39851
     - 0.39805
     - 0.39857
     - 0.39926
   * - Q, pC
     - 10.067
     - 11.284
     - 8.905
     - 11.290
     - 8.924
   * - tc at 50 uA, ns
     - 6.55
     - 7.99
     - 7.49
     - 7.62
     - 5.49
   * - Raw td at 50 uA, ns
     - 5.46
     - 6.20
     - 6.23
     - 5.49
     - 5.59
   * - Rz, ohm
     - 503.2
     - 564.6
     - 424.6
     - 583.2
     - 440.2
   * - Rz Ctop, ns
     - 12.46
     - 15.70
     - 9.29
     - 16.22
     - 9.63
   * - Model at 50 uA, MHz
     - 4.9213
     - 4.3279
     - 5.3107
     - 4.4303
     - 5.5705
   * - Transistors at 50 uA, MHz
     - 4.9156
     - 4.3232
     - 5.3053
     - 4.4242
     - 5.5646
   * - Error at 2 uA, %
     - +0.61
     - +0.46
     - +0.51
     - +0.44
     - +0.72
   * - Error at 10 uA, %
     - +0.19
     - +0.16
     - +0.19
     - +0.15
     - +0.19
   * - Error at 50 uA, %
     - +0.11
     - +0.11
     - +0.10
     - +0.14
     - +0.11
   * - Error at 100 uA, %
     - +0.17
     - +0.18
     - +0.11
     - +0.18
     - +0.14

The model is fast at every input and corner. At 50 and 100 uA it stands
within 0.18%, against the 2% row. The transistor reference runs with
conv_sweep's step (period / 2000 then, 0.106 ns at 50 uA) instead of a
0.5 ns cap, which alone moved it by -0.20% at tt (4.9156 against
4.9256 MHz). The table's runs used trapezoidal integration. conv_sweep and
the reference now integrate by Gear with steps of period / 250 up to 2 ns
(section 12), and the CI run of commit 62d37a1 gives 0.09 to 0.11% at
50 uA with the three cells drawn (datasheet, section 5.3).

The error grows at low input, to 0.44 to 0.72% at 2 uA. The term missing
there is the mirror's output in the first 0.1 V of each ramp. The DC table
Iout(I, V) rises towards 0 V (at 2 uA and tt, 1.065 I at 0 V against
0.988 I at 0.1 V), but on a ramp the mirror is recovering from its kick and
delivers 0.5 to 1.6% less than that table between 20 and 80 mV. The model
integrates the DC table from 0 V, while td was read from the line of the
ramp over 30 to 120 mV, which already holds what the mirror actually
delivered there, so the early part of the ramp is counted short. Read on
the reset_loop tables at tt, anchoring the restart on the model's own ramp
integral at 0.12 V instead of on the line moves td by +29.4 ns at 2 uA
(0.58% of the period), +2.0 ns at 10 uA (0.20%) and 0.0 ns at 50 uA,
which is nearly all of the excess at 2 and 10 uA. The anchor has not been
applied: it is a change of how td is read, to be made with its own tests.
The remaining +0.10 to +0.14% at 50 uA, the same sign at every corner, has
not been traced.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the period jitter is an estimate from .noise densities. It
has two terms,

* sigma_Q^2 = integral of S_I(f) (sin(pi f tr) / (pi f))^2 df, the mirror's
  output current noise over one ramp, from 100 Hz (the longest gate of the
  dynamic-range record) up, S_I being the one-sided density,
* vn / s, the comparator's rms input noise over the ramp slope at the trip,

and sigma_T^2 = (sigma_Q / Ibar)^2 + (vn / s)^2. The reset's sampled noise,
sqrt(kT / C) = 14 uV at 70 C, is left out, and so is Rz's own 2.9
nV/sqrt(Hz) at the port, 2% of the comparator's power in its band.

vn was first the comparator's output noise across the second stage's loads,
integrated to 10 GHz and referred to the input. About two thirds of that
power lies above 100 MHz, where the comparator no longer follows its
input. vn is now integrated over the band the comparator follows: the
-3 dB frequency of the noise run's own gain (output over input-referred
density, the comparator's small-signal response from its input to the
second stage's loads at the run's bias), log-interpolated between points,
and the input-referred density is integrated from 100 Hz to it. The band is
70 to 100 MHz over the corners (83 MHz at tt). A decision that integrates
its input over the delay tc has a noise bandwidth of 1 / (2 tc), 60 to
86 MHz at tt from 2 to 100 uA, which agrees. The old figure is still printed as an upper
bound (comparator_noise_10g_uv, jitter10_bound_pct).

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ss_hot
     - ff_hot
   * - Comparator band, MHz
     - 83.1
     - 72.0
     - 93.2
     - 69.7
     - 99.9
   * - vn over the band, uV
     - 185
     - 170
     - 213
     - 190
     - 219
   * - vn to 10 GHz (bound), uV
     - 308
     - 278
     - 343
     - 320
     - 376
   * - Jitter at 10 uA, % of period
     - 0.057
     - 0.053
     - 0.063
     - 0.057
     - 0.065
   * - Bound at 10 uA, % of period
     - 0.084
     - 0.077
     - 0.092
     - 0.087
     - 0.101

At 10 uA the comparator term is 0.043 to 0.055% of the period and the
mirror's 0.031 to 0.034% (the same parameter files). The model bench
checks that the poly resistors make noise in .noise: at 1 MHz and 10 uA,
R0 and the bulk-drive strips give 6.4 to 8.9% of the mirror's output noise
power, and the preamplifier's load and well resistors 9.6 to 10.3% of the
comparator's. A share of zero fails the bench. The mirror's density above
about 13 MHz, 5.8 pA/sqrt(Hz), is Rz's thermal noise driven through the
array into the held port; in the converter that noise stands at the port
instead, and its weight in sigma_Q is under 0.003% of the period.

A count over a gate Tg is not a sum of independent periods when the noise
is 1/f. The dynamic-range record (``lissome_ramp/records.py``) takes the
mirror's current noise through the gate's window, sigma_I^2 = integral of
S_I(f) sinc^2(pi f Tg) df from 1 Hz, and the comparator's density above its
white floor (its flicker) the same way as a slow error of the trip level;
vn over its band is new at each trip and adds as a random walk. For white
noise the window gives the random walk of the ramps (a unit test), but the
mirror's and the comparator's flicker each leave about 3 nA rms at 100 uA
through a 10 ms gate. The worst resolution at 10 ms is 4.7 to 5.3 nA over
the corners, where the random walk of whole-period jitter read 0.34 nA at
tt on the same parameter files (datasheet, section Long records).

Planted fault
-------------

``tests/faults/cmp_wire_in_pf.patch`` types the comparator output's wire
load in lr_converter as 10 pF instead of 10 fF. The block runs load cmp
with their own 10 fF estimate, so only the transistor converter slows.
Applied by hand to a copy of this section's working copy and run at tt
(``signoff sim signoff/lissome_ramp.toml model --corner tt``), it gives
4.208 MHz at 50 uA against the model's 4.921 MHz, an error of 17.0%, and
34.2% at 100 uA. The earlier model read 15.6% there, and signoff's fault
check read 12.1 to 32.7% over the corners before this change
(``signoff run signoff/lissome_ramp.toml``); it has not been rerun since.

12 Simulation time
==================

One conv_sweep at tt takes 118 s of CPU time with the extracted mirror on
its present grid of 16 inputs (``/usr/bin/time signoff sim
signoff/lissome_ramp.toml conv_sweep --corner tt``), against 70 s on the
eight inputs it ran before, and 26 s for eight inputs with the mirror's
schematic, since the extracted netlist holds every finger as a device of
its own. The denser grid adds about 4 minutes of CPU time over the five
corners, and its fault check none, since no fault aims at conv_sweep. The
spec check of the converter took 813 s with the 16-input sweep and Rz in
place, with two other workers' simulations sharing the machine. The whole
``signoff run`` of the converter holds five sweeps, 80 runs of conv_low, the
supply sweep at two temperatures a corner, the power and start-up benches and
the planted fault.

The model bench simulates its seven block decks and the converter at 2,
10, 50 and 100 uA once a corner. It takes 89.0 s of user and 1.5 s of
system time at tt (``signoff sim signoff/lissome_ramp.toml model --corner
tt``), against 20.7 s before the reset loop took the extracted mirror and
the reference took conv_sweep's step. The four converter runs take about
43 s, most of it the 2 uA run, and reset_loop about 40 s. The first whole ``signoff run`` of
the converter with the model and its planted fault took 10.6 min of wall
time and 78 min of CPU time, with a spec check of 589 s and a fault check
of 48 s, in a working copy with the datasheet being written beside it.

The table below gives the CI time. Each run was a clean clone with an empty
HOME on 8 cores, with other simulations of the project running beside it.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - Spec check
   * - Four corners, schematic mirror, first comparator
     - 7.0 min
     - 33 min
     - 237 s
   * - Five corners, schematic mirror, first comparator
     - 4.7 min
     - 22 min
     - 170 s
   * - Five corners, extracted mirror, present comparator
     - 14.3 min
     - 76 min
     - 606 s
   * - The same with the model bench and its planted fault
     - 12.5 min
     - 70 min
     - 492 s
   * - The same with Rz, conv_sweep on 16 inputs, the repaired model and
       the block run conv_reset
     - 20.0 min
     - 100 min
     - 690 s
   * - The same with the gated counter's testbench, flow and
       co-simulation
     - 23.2 min
     - 114 min
     - 786 s
   * - The same with the drawn integrator and comparator, the block
       benches beside the sign-off and a 2 ns step limit
     - 35.1 min
     - 226 min
     - 1714 s
   * - The same with the 0.5 ns step limit again and the model's
       converter beside its block runs
     - 48.1 min
     - 350 min
     - 2590 s
   * - The same with Gear integration, a truncation-error tolerance of 1,
       steps of period / 250 up to 2 ns and KLU in the converter benches
     - 22.1 min
     - 144 min
     - 1073 s

The fourth run is ``.ci/run`` on a clone of commit 67a660c, in which both
configurations end SIGNOFF PASS. It had the machine to itself, which the run
before it did not, and its fault check took 38 s. The last run is
``.ci/run`` on a clone of commit 0e1646e with an empty HOME, timed by
``/usr/bin/time -v`` (19 min 58 s of wall time, 5936 s of user and 53 s of
system time, 499% of a CPU on average). It had the machine to itself. The
converter ends SIGNOFF OPEN with 14 of 19 spec items, the five that fail
being the gated counter's rows in the pending list, and its fault check
took 175 s; the mirror ends SIGNOFF PASS. The growth over the fourth run
comes from the 16-input conv_sweep, the model bench's reset run with the
extracted mirror and its reference at conv_sweep's step, which the fault
check repeats, since its planted fault on the cmp wire reruns model
agreement at every corner. Each
of the last three runs also holds the drawn mirror's own sign-off (DRC,
LVS and extraction in about 10 s), the block benches and the
schematic-only mirror and comparator benches. All stay under the 30 minute
aim. The step response and the per-net mirror run are outside CI.

The last row is ``.ci/run`` on a clone of commit 042d702 with an empty HOME,
timed by ``/usr/bin/time -v`` (23 min 13 s of wall time, 6731 s of user and
83 s of system time, 489% of a CPU on average). It had the machine to
itself. Both configurations end
SIGNOFF PASS, the converter with 19 of 19 spec items and 3 of 3 faults (a
fault check of 265 s), and 250 tests pass. The growth over the run before
comes from counter_flow (about 150 s of wall time on two cores),
conv_counter at five corners (64 to 71 s of CPU time each), counter_bench
(about 10 s) and the counter's fault, which reruns counter_bench once. The
clone had no shared folder beside it, so signoff's lock check printed N/A
there. ``signoff lock`` in the working copy passes. A clean clone of
commit d89ce30, which adds documents and reads each conv_spread table once,
gave the same verdicts and the same figure for every row in 23 min 29 s of
wall time and 6789 s of user time.

The rows for commits e8838f0 and 7e7b262 are ``.ci/run`` on clean clones
with an empty HOME, timed by ``/usr/bin/time -v``, with the machine to
itself. All four configurations end SIGNOFF PASS in both. The first of them
is kept for its time only: with a 2 ns step limit and trapezoidal
integration, three of the twenty conv_low samples at tt stepped over a
reset (section 16), so the limit went back to 0.5 ns. The second took
48 min 7 s of wall time and 20993 s of user time, with a spec check of
2590 s and a fault check of 283 s, over the 30 minute aim.

The drawn cells make every converter run slower. Two mismatch samples of
conv_low at tt, ss_cold, ss_hot and ff_hot (``signoff sim
signoff/lissome_ramp.toml conv_low --samples 2 -j 8``, the same seeds)
took 2 min 6 s of wall time and 13.8 min of CPU time on commit ba42250,
with the mirror alone drawn, and 4 min 3 s and 27.5 min with the three
cells drawn. The drawn comparator holds 69 transistors and 33 resistors
against 25 and 4 on its schematic, since extraction gives every finger and
every strip a device of its own. In hand-run decks of the 2 uA point, the
comparator's extraction costs 33% and the integrator's 4%, while the
extracted capacitors cost nothing measurable, the dummy transistors about
10% and the resistor cells about 6%. The machine was also slower than in
the earlier rows: conv_sweep at tt on commit ba42250 took 154 s of CPU time
against the 118 s recorded above for the same netlist. Most of the CPU time
went to conv_low, 80 samples of about 165 s each at tt in the runs below,
since its 0.5 ns step limit set about 30,000 steps at 2 uA.

The run was first shortened where no figure moves. The four configurations
run side by side, the block benches run over their five corners at once
beside the sign-off rather than one corner after another, each layout is
drawn once, and the model bench runs its transistor converter beside its
block runs (78 s of wall time at tt instead of about 150 s). A step of
period / 1000 in conv_sweep with trapezoidal integration moved the
frequency at one input by 0.29% and the period spread to 0.72% at tt, and
was not kept. Fewer and wider fingers in M6/M7 and in the comparator's pair
would remove about 50 of the extracted devices, at the cost of a new
floorplan for each; they were not needed.

The step limit is there for the reset, where 25 Ohm discharges 25 pF in
about 0.6 ns: trapezoidal steps longer than that ring, and the ramp
restarts far below ground. Gear integration damps that ringing, so the
limit can follow the comparator instead. The cuts tried on conv_low, with
the mirror, the integrator and the comparator extracted (``signoff sim``
on commit e0c086a with the deck changed, and hand-run decks from those
runs), are listed below, each against a Gear run with steps of period /
4000 up to 0.5 ns (about 31,000 steps at 2 uA) on the same mismatch
samples, with
their CPU time for two tt samples. The runs shared the machine with three
or more others, so the times compare with each other only. trtol is the
truncation-error tolerance, 7 unless named.

.. list-table::
   :header-rows: 1

   * - Integration and step
     - CPU time, two samples
     - Result
   * - Trapezoidal, period / 2000 up to 0.5 ns (the benches before commit
       62d37a1)
     - 331 s
     - f within 0.068% and f/I within 0.065 of the reference over four
       samples at each of four corners
   * - Gear, period / 2000 up to 2, 5 or 10 ns
     - 193 to 205 s
     - f/I within 0.007 of the reference; in these runs ngspice took no
       step longer than the print step, period / 2000
   * - Gear, period / 2000, KLU
     - 155 s
     - f/I within 0.004 of the reference; KLU alone saves a fifth
   * - Gear, trtol 1, KLU, period / 1000, 500 or 250
     - 91, 69 and 64 s
     - within 0.047% at tt; at ff_hot a trip fell inside one 4.1 ns step
       at 10 uA in three of four samples (section 16)
   * - Gear, KLU, fixed steps of 1 or 2 ns
     - hand-run decks, not timed alike
     - periods up to 4 ns off (section 16)
   * - Gear, trtol 1, KLU, period / 250 up to 2 ns (kept)
     - 609 s for 16 samples at four corners, 38 s a sample
     - f within 0.046%, f/I within 0.021 and the period spread at or
       under 0.035% over four samples at each of four corners

The kept setting was also run on the five nominal sweeps of conv_sweep,
where each frequency stands within 0.021% of a Gear run with trtol 1 and
steps of period / 4000 up to 0.5 ns, the
nonlinearity within 0.0065% of full scale, f/I within 0.016 and the
effective dead time within 0.021 ns, and conv_sweep at tt takes 95 s of
CPU time (``signoff sim signoff/lissome_ramp.toml conv_sweep --corner
tt``). conv_low, conv_sweep, conv_sweep_mid,
conv_full_scale and the model's converter deck share it, so the model's
reference keeps conv_sweep's integration and step. conv_spread and
conv_step keep trapezoidal integration with 0.5 ns steps, outside CI:
conv_spread reads each period term off the ramp, top-plate, cmp and rst
waveforms at period / 2000, and conv_step holds a step rule of its own.
Their figures in the datasheet come from those runs.

The last row of the table is ``.ci/run`` on a clean clone of commit 62d37a1
with an empty HOME, timed by ``/usr/bin/time -v``, with the machine to
itself: 22 min 4 s of wall time, 8633 s of user and 96 s of system time,
659% of a CPU on average. All four configurations end SIGNOFF PASS, the
converter with 19 of 19 spec items in 1073 s and 3 of 3 faults in 239 s,
and 250 tests pass. Against the CI run of commit 7e7b262 the converter's
figures moved in their last digits: nonlinearity 0.34, 0.38, 0.72, 0.65 and 0.11% against
0.35, 0.38, 0.72, 0.66 and 0.12% at tt, ss_cold, ss_cold_lowrc, ss_hot and
ff_hot, the worst f/I in mismatch 3.39% against 3.37%, and the model's
agreement 0.09 to 0.11% against 0.09 to 0.13%. The rows of blocks, mirror,
supply, power, start-up and counter did not move, since their benches did
not change. The converter's sign-off, spec check then fault check, is
the longest path at 21.9 min, so a machine 1.3 times slower, as seen in
the earlier rows, would still end near 29 minutes. A clean clone of commit
5af0d73, which adds documents, gave the same verdicts and the same figure
for every row in 22 min 26 s of wall time and 8764 s of user time.

13 Step response
================

The bench ``conv_step`` (``bench/conv_step.spice``, figures from
``lissome_ramp/step.py``, ``make step``) steps the input of the converter
fixture between 100 and 2 uA with a 10 ns edge. The step down follows at
least eight periods at 100 uA and is followed by at least three periods at
2 uA. The step up follows at least two whole periods at 2 uA and is
followed by at least ten periods at 100 uA. Each step starts as the
comparator trips, so the whole of the first period after it carries the
mirror's transient, which is the worst case for that period. The parameter
step_phase delays the step by a share of a nominal period. Each period is
judged against the steady period of the other run, which is the mean of the
five periods at 100 uA or the one period at 2 uA that come before the
period holding the step. The settling is the number of periods after the
step until every later one lies within 0.2% of the steady period.

ngspice keeps one maximum step for a whole transient, while conv_sweep's
rule needs steps under 55 ps at 100 uA and under 0.5 ns at 2 uA. The bench
therefore caps the step at 0.5 ns and adds an isolated 1 pF capacitor
driven by a sine whose frequency follows the input, 4 GHz at 100 uA. Its
truncation error holds the steps at 100 uA under 55 ps (at most 54 ps after
the step up at ff_hot) and lets them grow to 0.5 ns at 2 uA. Each corner
takes about 3.5 min of CPU time (107 s and 103 s of analysis for the two
runs at ff_hot).

The table below gives the step response at every corner (``make step``,
mirror extracted, other cells schematic).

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
   * - 100 to 2 uA, charge from the mirror, pC
     - 0.81
     - 0.62
     - 0.92
     - 0.85
     - 0.99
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
   * - 2 to 100 uA, charge from the mirror, pC
     - -1.00
     - -1.09
     - -1.19
     - -1.10
     - -1.22

The charge from the mirror is the charge of a steady period less what
entered the pin during the first period, since every period ends at the
same charge on the array. The input's own 10 ns edge falls in the first
period and brings its mean pin current to 2.03 to 2.06 uA after the step
down, which accounts for about 0.2 pC of what that period lacks. The rest
comes from the mirror.

That charge is the gate charge of the mirror. Going from 100 to 2 uA at
ff_hot, the input diode's gate (g0 and iin) falls by 0.25 V and the gate of
M6 and M7 (n3) rises by 0.17 V, on about 5 pF each (section 4.3), and for
the first 50 ns the mirror's output is five to seven times its input. A
scratch deck of the mirror alone, output held at 0.2 V and input stepped
in 10 ns (extracted mirror, run through ``signoff sim`` and not kept),
gave 1.27 pC at tt and 1.51 pC at ff_hot on the step down, 90% of it within
43 and 59 ns, and -1.21 and -1.42 pC on the step up, within 20 ns. No bias
line is involved. Averaged over the first period after the step down
(conv_step), vb is 10 to 18 mV under its steady level at 2 uA, n2, n3, g0
and the pin are 1 to 6 mV over theirs and the comparator's well 0.5 mV,
while vbp, vbib, ibias, vtrip and the one-shot's pbias are within 0.04 mV.
Over the second period every probed net is within 0.002 mV.

The slow node is vb. On the step up it falls by about 0.26 V through the
120 kOhm bulk resistor onto the 300 fF of n-well, the 138 fF of other
wiring and 2.4 pF of body capacitance of M4 to M7, a time constant of about
0.3 us, or three to four periods at 100 uA. n3 and n2 follow it. At the
middle of the second period vb is still 74 to 128 mV over its level at
100 uA, n3 21 to 41 mV under it and n2 26 to 42 mV under it, while g0 and
the pin are within 0.1 mV, the bias lines vbp, vbib and pbias within 0.2 mV
and the comparator's well within 1.7 mV. The period error decays at the
rate of vb. It is negative at tt, ss_hot and ff_hot and positive at
ss_cold and ss_cold_lowrc. On the step down vb settles within the first
2 uA period.

A step inside a ramp puts the charge into the ramp under way instead. With
step_phase of 0.5 at ff_hot (``signoff sim signoff/lissome_ramp.toml
conv_step --corner ff_hot --at step_phase=0.5``) the first whole period is
+0.28% off after the step down and -0.70% after the step up, the second
-0.03% and -0.54%, and the step up settles in six periods as before.

No circuit change was made. The gate charge follows from the gate area
that matching needs (section 2), and no smaller mirror was tried. The tail
after a step up would shorten with a smaller bulk resistor and a larger M8
at the same forward bias, at the cost of supply current and a new layout,
and was left as it is since it stays under 0.9% after the first period.
A counter sees the gate charge as about 0.1 of a count for each step.
Mismatch samples, the range crossings and the schematic mirror were not
run on this bench.

14 Gated counter
================

The gated counter lr_counter (``rtl/lr_counter.sv``) turns the pulse rate on
fout into a code with the bench's 50 MHz clock. It counts fout pulses over a
gate of 2^gate_log2 clk cycles, gate_log2 being clamped to 7 to 19, and
presents each count on code with valid high for one clk cycle. Gates follow
each other with no gap, so each pulse is counted in exactly one code.

14.1 Logic
----------

A 5 ns pulse cannot be sampled by a 20 ns clock, so fout clocks one toggle
flip-flop, which is the only cell in the fout domain. Two clk flip-flops
synchronise the toggle and a third holds its last value, so each toggle edge
gives one clk cycle of count enable. Each toggle level lasts one fout
period, at least 77 ns at 13 MHz, or almost four clk cycles, so no edge is
lost. rst_n clears every flip-flop at once and is released on the second clk
edge after it rises, through two flip-flops. The toggle flip-flop is cleared
by the same internal reset.

The gate length is loaded from gate_log2 in the first cycle after reset and
in the last cycle of every gate, so a change takes effect at the next gate.
The first cycle after reset is cycle 0 of the first gate, which makes every
gate exactly 2^gate_log2 cycles long. The cycle counter has 19 bits and is
compared with a mask of the gate length. The count has 20 bits. A count of
one pulse per clk cycle over the longest gate is 2^19, so it never
overflows. At 13 MHz and 2^19 cycles the code is 136,314.

A pulse whose fout edge falls between clk edges k - 1 and k is counted in the
code that valid presents after clk edge V when V' - 2 < k <= V - 2, where V'
is the edge after which the previous valid rose. The first gate after reset
counts the fout edges after the internal release edge R, and its valid rises
after edge R + 2^gate_log2. Synthesis with Yosys (read_slang, then synth)
gives 72 flip-flops and no latch.

14.2 Testbench and reset test
-----------------------------

The testbench (``bench/counter/lr_counter_tb.sv``) drives lr_counter with
pulse trains set by the model's periods and runs in Icarus. The command
bench counter_bench (``lissome_ramp/counter_bench.py``, ``make
counter-bench``) writes its cases, compiles the RTL with each bench, runs
them and prints the figures. The model's period and rms period jitter at 2,
10, 50 and 100 uA come from its parameter files at tt, ss_cold and ff_hot,
which are generated by the model bench (``make counter-cases``) and kept in
tests/cases. Each pulse is 5 ns wide, and each period is drawn from a normal
distribution with the model's jitter and a fixed seed.

The bench works in units of 10 fs. clk edges fall on whole multiples of
10 ns and fout rises only on odd units, so no fout edge meets a clk edge.
In a zero-delay simulation with no metastability the order of two equal
event times is not defined, and this rule keeps every code exactly defined.
The bench counts the fout edges between each pair of clk edges and checks,
on every falling clk edge:

* that each code equals the pulses whose fout edge fell in its gate, by the
  rule of section 14.1,
* that valid rises exactly 2^gate_log2 cycles after the previous one, with
  the gate length taken from gate_log2 at the previous valid, or from the
  first cycle after reset,
* that valid is high for one cycle and code holds between two valids,
* that code and valid are 0 while rst_n is low, and never unknown after the
  first reset.

Its cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Content
   * - tt, ss_cold and ff_hot at 2, 10, 50 and 100 uA
     - The model's period and jitter, gate_log2 of 10, four codes each
   * - gate_0 and gate_7
     - gate_log2 of 0 (clamped to 7) and 7, three codes each
   * - gate_31
     - gate_log2 of 31 (clamped to 19), one code
   * - gate_19_13mhz
     - A 13 MHz train at gate_log2 of 19, one code of 136,314
   * - change_8_to_10
     - gate_log2 changed from 8 to 10 in the middle of the second gate
   * - reset_mid_gate
     - rst_n asserted for three cycles in the middle of the second gate

Every case starts with rst_n asserted between clk edges, so the first gate
after a reset is checked 18 times. The reset test
(``bench/counter/lr_counter_reset_tb.sv``) starts from the power-up state
with fout running at 10 MHz, asserts rst_n between clk edges, and checks 1 ns
later, with no clk edge between, that code and valid are 0. From then on it
fails on any unknown or floating output at every clk edge, through two
resets and five codes.

counter_bench gave 64 codes with none differing, no unknown output and no
failure, and five codes in the reset test (``signoff sim
signoff/lissome_ramp.toml counter_bench --corner tt``, 9.5 s of CPU time).

The planted fault (``tests/faults/counter_boundary_pulse_lost.patch``)
loads the code from the count alone in a gate's last cycle, so a pulse
synchronised in that cycle is lost. counter_bench finds 6 codes one low,
so row counter_function fails. Two other slips were tried on copies of the
RTL and caught: a synchroniser stage dropped (17 codes differ) and a gate
one cycle short (44 failures of valid timing).

14.3 Layout and timing
----------------------

The counter is placed and routed by the PDK's stock OpenROAD flow on the
sky130hd platform. ``lissome_ramp/counter_flow.py`` runs the flow from
``flow/lr_counter/config.mk`` and ``constraint.sdc``, times the routed
design at each Liberty corner in its own openroad session
(``flow/lr_counter/timing.tcl``) and reads the reports. It fails on a
failed flow step, a missing report, an unparsed line or a slack that no
path gave. The settings and their reasons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 24 42

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog.
   * - ADDER_MAP_FILE
     - empty
     - The platform's map builds count + pulse as a ripple of 19 half
       adders, 23 ns at the slow corner.
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, ss_n40C_1v28, ff_n40C_1v56
     - The flow repairs both corners that bound the supply.
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Repair sees estimated wires, which differ from the routed ones.
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, post_cts.tcl
     - Port delays count from the mean clock arrival, which exists once the
       tree is built, so the SDC is read again before timing is repaired.
   * - conb_1 padding
     - one site each side, before every legalisation
     - A conb_1 against some cells breaks npc.2.
   * - CORE_UTILIZATION
     - 40%
     -
   * - OR_SEED
     - 7
     - Fixed seed of the detailed router.

The clock clk has a 20 ns period. fout is a clock of its own, 76.9 ns with a
5 ns high pulse, asynchronous to clk, so the path from the toggle flip-flop
into the synchroniser is not timed. rst_n is a false path, because it is
asserted asynchronously and released through the two-flop synchroniser.
The release from the synchroniser's last flip-flop is timed by the recovery
and removal checks. gate_log2 has an input delay, and code and valid an
output delay, of 20% of the period (4 ns) from the mean clock arrival, with
a minimum of 0. These ports meet registers of the digitiser on the same
clk a short wire away, and 4 ns covers their clock-to-output or setup time
and the wire at the slow corner.

The digitiser runs from 1.3 to 1.5 V at 0 to 70 C. The counter is timed at
sky130_fd_sc_hd__ss_n40C_1v28, which bounds that range from below, and at
ff_n40C_1v56, which bounds it from above. ff_100C_1v65 was also timed on
the same routed design and leaves more hold slack (0.207 ns against
0.196 ns), so ff_n40C_1v56 is kept. ss_100C_1v40 gives 12.348 ns of setup
and 0.514 ns of hold slack, far from the worst. Each corner is timed on
6_final.odb with the flow's extracted parasitics (OpenRCX), propagated
clocks and a 5% derate (early 0.95, late 1.05). The setup figure includes
recovery and the hold figure includes removal.

``signoff sim signoff/lissome_ramp.toml counter_flow --corner tt`` gave
0.752 ns of setup and 0.422 ns of hold slack at the slow corner and
14.745 ns and 0.196 ns at the fast one. The worst setup path runs from the
gate length register through the mask compare and last into the count's
top bit, and the worst hold at both corners is the removal check from the
reset synchroniser into the count. The flow's own final report gives
0.752 ns and 0.187 ns, within 10 ps. Routing left no DRC violation and no
antenna net, and the platform's KLayout deck found no error on 6_final.gds
in 6 s. That deck checks the back-end and off-grid rules only. The PDK's
sky130A_mr deck with its front-end, back-end and off-grid rules was run
once by hand on the same GDS and found no marker. The core is 8,763 um2
with 418 cells (without fill and taps) and 72 flip-flops. The run took
150 s of wall time and about 196 s of CPU time on two cores.

The slow-corner setup margin is 0.75 ns. If it is ever lost, the mask
compare can be taken off the count path by registering last one cycle
ahead.

14.4 Co-simulation with the converter
-------------------------------------

The bench conv_counter (``bench/conv_counter.spice``, figures from
``lissome_ramp/counter.py`` through ``lissome_ramp.post conv_counter``,
``make cosim``) runs lr_converter at 100 uA in the converter fixture with
the RTL of lr_counter in Icarus. ngspice's d_cosim model
(``simulation="ivlng"``) runs the file that ``make counter`` compiles with
``iverilog -g2012`` into ``build/counter/lr_counter.vvp``. The deck names it
under ``$ROOT``, which signoff replaces with a link in the run folder, and
signoff stops the run when the file is missing. The instance has one input
vector (clk, rst_n, fout, gate_log2) and one output vector (code, valid).
ivlng assigns each port's bits most significant first.

The 50 MHz clock is a pulse source from 0 V to the supply with 150 ps
edges. rst_n is held low until 400 ns, after the converter has started
from its 0.3 V ramp preset, and rises in 150 ps midway between two clock
edges. gate_log2 is held at 7 by sources at 0 V and the supply. All inputs
pass one adc_bridge with both thresholds at half the supply and 10 ps
delays, so clk and fout reach the counter in the order of their
half-supply crossings. The outputs pass a dac_bridge with 0 V and the
supply as its levels, 100 ps edges and half the supply for an unknown bit,
so an unknown bit shows in the table. d_cosim keeps its 1 ns output delay
(section 16).

The counter leaves reset at 425 ns and presents its codes after 128 and
256 clk cycles. The post script finds each valid rise and the clk edge
before it, reads the 20 bits in the middle of the valid cycle, counts the
fout edges at half the supply in each code's gate by the rule of section
14.1 and prints code_error, the largest difference. It fails when valid
never rises, when fewer than two codes are read, or when a bit lies more
than 10% of the supply from both rails. Both codes equal the pulses in
their gate at every corner, 25, 22, 26, 23 and 28 at tt, ss_cold,
ss_cold_lowrc, ss_hot and ff_hot (``make cosim``). One run takes 64 to 71 s
of ngspice CPU time.

15 Spread over mismatch and drift over temperature
==================================================

15.1 Spread over mismatch
-------------------------

The bench conv_spread (``bench/conv_spread.spice``, figures from
``lissome_ramp.post conv_spread`` and ``lissome_ramp/spread.py``, ``make
spread``) runs the converter at 100, 50 and 20 uA, then at the same three
inputs with Rz bypassed, in one run. The bypass is a resistor from the ramp
node to the array's top plate, 1 TOhm for the first three inputs and
1 mOhm for the last three, so every mismatch draw of the sample stays the
same. Each period is split exactly into the trip level on the port, the
I Rz step at the trip, the mean slope on the top plate, the one-shot's
pulse (cmp edge to the fall of rst) and the switch's restart, so that

.. code-block:: text

   T = (Vtrip - I Rz) / slope + tpulse + trestart

``make spread`` (20 samples at ss_cold and ff_hot, seeds 1 to 20, three
workers) took 10.9 min of wall time and 30.9 min of CPU time. Its figures are
in the datasheet, section 3.4. At ss_cold and 100 uA the period spreads by
1.280 ns with Rz and by 1.263 ns with it bypassed, and at ff_hot by 0.994
and 0.983 ns, so Rz barely changes the spread in time. The share in % grows
because the mean period is shorter by Rz C (129.9 against 114.3 ns at
ss_cold). Rz C itself spreads by 0.061 ns at ss_cold and 0.037 ns at ff_hot
(0.39%), which is 3 to 4% of the variance at 100 uA.

The comparator's trip level carries 55 to 71% of the variance, with a sigma
of 3.4 to 4.0 mV. The trip levels at 20 and 100 uA of one sample correlate
at 0.98 and their difference spreads by only 0.7 to 0.8 mV, so the term is
the comparator's input offset, not its delay. comparator_delay in 20
samples gives a trip-level sigma of 3.47 mV at ss_cold and 3.93 mV at
ff_hot on a slow ramp (``signoff sim signoff/lissome_ramp.toml
comparator_delay oneshot_pulse --corner ss_cold,ff_hot --samples 20``). How
this offset divides between the preamplifier pair, its loads and the second
stage was not run. The mirror's copy is second, at 19 to 44%, with a slope
that spreads by 0.44 to 0.73%. The kit's MIM mismatch gives about 0.004% for
the 20-unit array, so the slope term is the mirror's. The one-shot carries
9 to 11% at 100 uA and nothing at 20 uA (0.49 ns of pulse spread at ss_cold
and 0.38 ns at ff_hot, against 0.505 and 0.414 ns from oneshot_pulse alone
in the 20-sample run above), and the switch's restart about 1%.

The figures of 0.80% at ss_cold and 0.77% at ff_hot came from the converter
before Rz. The same bench, without the bypass, was run on a copy of that
tree (commit e60b4aa) with seeds 1 to 20 and gave 0.796% and 0.786% at
100 uA, figures computed outside signoff with the present post code. The
mirror's slope in those samples equals the bypassed slope of the present
runs sample by sample (correlation 1.000, within 0.056%). The trip level
(correlation 0.20) and the one-shot (0.10) do not match, because Rz's
resistor draws come before the comparator and the one-shot in the netlist,
so for the same seed those two cells get new mismatch samples. At ss_cold
and 100 uA the step from 0.80 to 1.12% therefore splits into the redraw
(period sigma 1.024 to 1.263 ns), Rz's own mismatch (to 1.280 ns) and the
shorter period (a factor of 1.136). A sigma over 20 samples carries about
16% uncertainty of its own. Note that an instance added ahead of a cell
redraws that cell's mismatch for the same seed, so spreads from two
netlists are compared only as statistics, or with a bypass in one netlist.

15.2 Drift over temperature
---------------------------

The gain drift is (f70 - f0) / (f27 x 70 C). ``make drift`` runs conv_sweep
at tt, ss_cold and ff_hot with ``--at temp=0,27,70 --at vdd=1.4`` and
``lissome_ramp/drift.py`` reads the frequencies, taking f at 50 uA on the
line between the 44 and 51 uA points. Its two commands were run by hand
before the target was written, in 5.7 min of wall time and 16.8 min of CPU
time on three workers, and the target was not rerun. The figures are in the
datasheet, section 3.5: 307, 214 and 239 ppm/C at 2, 50 and 100 uA at tt,
that is 2.15, 1.50 and 1.67% over 0 to 70 C.

``make drift-causes`` runs the model bench and integrator_reset,
comparator_delay and mirror_dc at tt at 0, 27 and 70 C (2.1 min of wall and
6.0 min of CPU time) and splits the model's period into its terms. The
model bench's own transistor runs give 307.9, 212.7 and 239.0 ppm/C, and
the model 311.0, 214.1 and 234.8 ppm/C. The mirror's copy gain leads (Q/tr
over I goes from 0.978 to 1.001 at 2 uA and from 0.983 to 0.994 at 100 uA,
with the fitted offset growing from 14 to 104 nA). mirror_dc's copy error
falls from 1.93 to 1.27 and 0.69%, which fits a gain rising towards 1. Rz
goes from 497.5 to 503.2 and 513.9 ohm, so Rz C grows from 12.32 to
12.72 ns, and integrator_reset gives the same Rz. At 50 uA the raw dead time
falls from 5.59 to 5.39 ns and the comparator delay from 6.66 to 6.38 ns
(comparator_delay alone 5.43, 5.40 and 5.35 ns). The array reads 24.745
and 24.747 pF, since the kit's MIM model has no temperature coefficient.
The differences at ss and ff were not split by cause.

16 Design failures
==================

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
     - The transient step was capped at 0.5 ns. The converter benches now
       integrate by Gear with steps of at most 2 ns (section 12).
       conv_sweep and conv_low print ``period_spread_pct``, the largest
       difference between successive periods.
   * - The comparator delay is 3.7 ns at tt against a 1.5 ns budget.
     - The gain node swings 0.6 V on about 10 fF, charged by the small
       current imbalance at a few mV of overdrive.
     - Open after five attempts (section 8). The present comparator gives
       5.40 ns at tt with its wire loads, and a regenerative second stage is
       the next candidate.
   * - The one-shot pulse spreads to 3.4 to 6.95 ns with the capacitor
       corners applied.
     - The timing capacitor is a 7.1 um MIM, which follows the capacitor
       corner, and the logic delay grows at ss_cold.
     - The timer is an nfet gate capacitor, which follows the transistor
       corner (section 7). The pulse is 4.97 to 5.78 ns over the corners.
   * - Full scale spread by 4.5 to 5% sigma over mismatch samples, 2 sigma
       from the 7 MHz limit at ss_cold.
     - The first comparator's trip-level offset was about 22 mV sigma, set
       by its small second-stage mirrors behind a first stage of gain near 1
       to 3.
     - A resistor-loaded preamplifier ahead of the comparator (section 8).
       Full scale now spreads by 0.8% sigma.
   * - The first preamplifier pair and the first switch of the one-shot's
       gate-capacitor timer were pfet_01v8_lvt, which is not among the
       converter's devices.
     - A pfet_01v8 at L of 0.5 um needs about 1 V of Vsg at ss and 0 C,
       which leaves its current source no headroom at 1.3 V.
     - The pair is pfet_01v8 at L of 0.2 um on a forward-biased well, and
       the switch is pfet_01v8 at L of 0.15 um.
   * - Scratch decks of the mirror gave gain figures up to 0.5% away from
       the same deck under ``signoff sim``.
     - The scratch decks ran without the kit's ngspice init file, so
       ngspice did not use its HSPICE compatibility mode, which the kit's
       models assume for W against nf.
     - Every hand-run deck starts beside a copy of the kit's spinit as
       .spiceinit. Only figures from ``signoff sim`` are quoted.
   * - mirror_dc's check that the sweep points lie at 2, 5, 50 and 100 uA
       never ran.
     - In a ngspice ``let``, ``<`` is read as input redirection, so the
       line failed with "No such file" and the flag kept its old value.
     - The comparison is written with ``lt``. A deck with the 2 uA point
       moved now prints the error.
   * - Ib at 2 uA rose from 0.098 to 0.180 uA at tt (mirror_bias,
       schematic) once M4 and M5 were split into two 0.5 um fingers for the
       common centroid, and the flatness at ss_cold went to 1.34%.
     - The kit's model of a narrow multi-finger device does not scale with
       W at a fixed finger width, so the 1 um fingers of the Ib-line diode
       no longer matched.
     - The Ib-line diode in lr_bias is drawn as sixteen 0.5 um fingers,
       equal to the mirror's.
   * - LVS found M3 at W of 1 um in the layout against 1.5 um in the
       netlist.
     - The layout script drew M2 and M3 on one segment with the finger
       width of M2.
     - M3 has a segment of its own with its own width.
   * - The supply current in conv_power rang by about 9 uA each side of its
       mean for the whole period after each reset.
     - Trapezoidal integration. The same deck run with method=gear gave a
       flat current (226 to 229 uA against 219 to 237 uA), and a hand-run
       10 uA input step on the mirror settles within 30 ns with 16% of
       overshoot at tt, with no ringing after that.
     - No circuit change. idd_ua is the mean over whole periods, between
       the first and last output edges, and moves by 0.1% between the two
       methods (246.50 uA against 246.75 uA of total supply at tt).
   * - The model's first trip level read 0.390 V at tt, 9 mV under the
       level that the slow ramp had reached.
     - The one-shot empties the ramp within one 0.5 ns step after cmp
       rises, so the ramp sample interpolated at the cmp edge mixed in
       the reset.
     - Vth is the line fitted to the ramp over 50 ns before the edge,
       taken at the edge (0.3987 V at tt). A unit test drops the ramp
       between two samples.
   * - The model bench failed at ss_cold and ss_hot with one cmp edge in
       a reset_loop run.
     - Each run's stop time assumed 10.25 pC a period, and the high
       capacitor corner needs about 11.3 pC.
     - The stop time assumes 12.5 pC a period.
   * - With Rz in place, the model's dead time read on the ramp port was
       about 0.7 ns wrong at 100 uA.
     - The port's I Rz step (about 50 mV at 100 uA) falls inside the 30 to
       120 mV band to which the restart line is fitted.
     - The raw dead time is read on the array's top plate, and Rz Ctop is a
       term of its own (section 11). A test with a known I Rz step at the
       port checks that a port-read dead time is never combined with it.
   * - The ramp node's capacitance from the port admittance read 15.9 pF of
       25.3 pF at 10 MHz.
     - Rz lies in series with the array, and the port's own capacitance
       sits across the pair, so the admittance is no longer a capacitance.
     - C is measured on the top plate and split at Rz: the array's current
       is the voltage across Rz over Rz, the rest is the port's share.
   * - The model's dead time was 0.71 ns long at 50 uA and 51 ns long at
       2 uA.
     - reset_loop drove the integrator from an ideal source, which misses
       the mirror's kick on n3 at each reset.
     - The mirror and lr_bias are in reset_loop, fed as in conv_fixture,
       and the dead time is tabled against the measured pin current.
   * - The transistor reference of the model bench read 0.20% fast at tt.
     - Its step was capped at 0.5 ns, where conv_sweep takes period / 2000.
     - The reference takes conv_sweep's step.
   * - The dynamic-range record overstated the 10 ms resolution about 14
       times.
     - The mirror's 1/f noise was summed as independent period errors, a
       random walk, although it is the same in neighbouring periods.
     - A gate's count takes the mirror's current noise through the gate's
       sinc squared window, and the comparator's flicker the same way.
   * - The counter's testbench counted every output as unknown while code
       and valid read 0.
     - In Icarus 13, $isunknown of the concatenation of code and valid read
       true inside the checker's condition. A small module did not show it.
     - The checker compares the XOR reduction of the outputs with 1'bx. A
       copy of the RTL whose code is not cleared by reset was run to show
       that the check still fires.
   * - The counter's first flow run missed setup by 11.58 ns at the slow
       corner, and the flow's repair ran 228 s and failed.
     - The platform's adder map built count + pulse as a ripple of 19 half
       adders, about 1.2 ns each at ss_n40C_1v28.
     - ADDER_MAP_FILE is emptied, and the increment is built by ABC. The
       routed counter then has 0.752 ns of setup slack. SYNTH_ARGS of
       -noabc was tried in a synthesis-only check and gave -0.99 ns, so it
       is not used.
   * - The counter's first timing script printed 0.0000 for every slack.
     - The slack came from OpenSTA in seconds.
     - It is converted with sta::time_sta_ui, and a slack of 1e6 ns or more,
       which no timed path gives, fails the script.
   * - With d_cosim's output delay set to 10 ps, the Icarus shim printed a
       time reversal at 5.565 us and signoff voided the run.
     - A reading of ngspice's d_cosim source suggests that an output delay
       shorter than the step cuts the step short, and that a later step
       then falls behind the Verilog time. This was not traced further.
     - The output delay stays at its 1 ns default, over the 0.1 ns largest
       step. Only the output bridge loads the outputs, so the delay changes
       no count.
   * - conv_spread's first run at tt stopped with "bad type given for
       option bypass".
     - A control variable named bypass clashes with ngspice's own option of
       that name.
     - The variable is named shunt.
   * - In conv_spread's first 20-sample run, 15 of 20 samples at ss_cold
       and 11 of 20 at ff_hot failed in the post script with "rst does not
       fall after trip N".
     - Those runs end inside the last reset, so its fall or the restart is
       not in the table.
     - The post script drops only a last trip that has no whole reset and
       restart, and any other gap still fails. The rerun gave the figures
       of section 15.1.
   * - The spread summary found no figures in signoff's values.csv.
     - values.csv holds the figures of rows only, and conv_spread serves
       no row.
     - The summaries read each run's post.log.

   * - Magic reported 58 latch-up errors in the redrawn mirror.
     - With n-taps only at the well ends, the middle of the 72 um M6/M7
       rows lay more than 15 um from a tap.
     - A tap strip runs between the two rows of each PMOS pair, with no
       met1, so the gate pad can cross it.
   * - Magic reported nsdm spacing errors between the mirror's NMOS
       islands.
     - Islands 0.6 um apart left 0.35 um between their nsdm, under 0.38 um.
     - The islands stand 0.7 um apart.
   * - LVS shorted vb to out in the redrawn mirror.
     - Widening the gap between the M6/M7 rows pushed the lowest out track
       onto the met2 strap from the bulk resistor's vb end.
     - The resistor column was moved 1 um down.
   * - npc spacing errors between gate bars, in the mirror's M0/M1 row and
       in the comparator.
     - Neighbouring gate contact bars 0.25 to 0.29 um apart have their own
       npc 0.25 um apart, under 0.27 um.
     - One npc band covers each such row of bars.
   * - M3:M2 of the earlier mirror copied at 1.66, not 1.5, at tt.
     - Single fingers 1.5 and 1 um wide differ in narrow-width effects.
     - Unit fingers of 0.5/8, three and two, copy at 1.49. The flatness at
       ff_hot rose from 0.84 to 1.06%, since the extra 0.16 of Ib had been
       cancelling part of the low-input excess (section 3).
   * - Wide-metal spacing errors at the integrator's switch.
     - The drain strap, merged with Rz's head, is wider than 3 um, so the
       source stubs 0.2 um away needed 0.28 um.
     - The strap was raised 0.6 um above the diffusion.
   * - The integrator's reset current crossed a 2.1 um met3 strip at
       8.7 mA/um.
     - The vss pin was moved beside the switch for the reset current,
       which in fact loops from the sources back to the bottom plates.
     - A 10.2 um met3 plane with via2 on every source finger (1.8 mA/um).
   * - The extraction puts 1.03 pF between the top and bottom plates of the
       array that silicon does not have.
     - The kit's Magic technology places the MIM layer out of the metal
       order, so capm does not shield the met4 plate from met3.
     - None. The plate is kept as the kit's own MIM cell draws it, and the
       extraction is simulated as it is: full scale 4.0% low (section 4.4).
   * - The comparator's first floorplan gave 7.39 ns of delay at tt.
     - Gain and mirror ran through straps and met3 risers, and the gate
       links of the level stage were 2.8 um long.
     - xm5/xm6 moved to the middle of their row with xmp2 under xm6, and
       the level stage's pfets and nfets face each other (6.96 ns).
   * - The comparator's narrow stubs at first cut no coupling.
     - A stub-stretch helper redrew full-height met1 over every strapped
       stub.
     - It draws only outside the diffusion; prem to ptail fell from 15.8
       to 13.2 fF.
   * - The drawn comparator's hysteresis was 25.5 mV against the plan's 10
       to 20 mV.
     - Its current source xh1 had been drawn as four 2 um fingers, and the
       narrow-finger model gives a copy of the vbp line about 1.5 times the
       current of one 8 um finger.
     - Two fingers of 3 um and W of 6 um, 16.8 mV at tt extracted.
   * - With the three cells extracted, the converter's sign-off ran past
       25 minutes and was only halfway through conv_low.
     - The drawn comparator holds 69 transistors and 33 resistors against
       25 and 4, and a run of the converter was 44% slower. At 2 uA the
       0.5 ns step limit sets about 30,000 steps a point.
     - A 2 ns limit with trapezoidal integration halved the 2 uA point,
       but in CI it stepped over a reset in three of twenty conv_low
       samples at tt (period spread 15 to 19%, f/I 7.4 to 8.7% against
       about 1%), as the 2.5 ns steps of the earlier failure did. The
       converter benches now integrate by Gear with a truncation-error
       tolerance of 1, steps of period / 250 up to 2 ns and the KLU
       solver, and a clean-clone CI run takes 22.1 min (section 12).
   * - With Gear integration, a truncation-error tolerance of 1 and steps
       of period / 250 (4.1 ns at 10 uA), three of four conv_low samples
       at ff_hot read 0.16 to 0.35% fast at 10 uA, with a period spread of
       0.07 to 0.63% against about 0.03%.
     - Against 0.5 ns steps. A comparator trip fell inside one 4.1 ns
       step: fout was low at both
       ends of the step and the next period came about 5 ns short. The
       truncation error did not see the trip coming. A charge tolerance of
       1e-15 C instead of 1e-14 C cured one such sample and not another.
     - No step exceeds 2 ns, against the comparator's 6 to 8 ns. Over 80
       conv_low samples and five sweeps the period spread stays at or
       under 0.036% (CI run of commit 62d37a1).
   * - With Gear integration and fixed steps of 1 or 2 ns at the default
       truncation-error tolerance of 7, periods came up to 4 ns short of a
       Gear run with 0.5 ns steps and a tolerance of 1 (0.09% at 2 uA,
       0.38% at 10 uA), and differed by up to 4 ns from one period to the
       next.
     - The tolerance of 7 lets the steps through each trip and reset grow
       until the comparator's and one-shot's edges are timed to about a
       nanosecond.
     - A truncation-error tolerance of 1, which gives periods within 0.3 ns
       of that run at 2 ns steps.

17 Limits not yet met
=====================

Every row of the specification that is built holds at every corner with
the mirror, the integrator and the comparator extracted and Rz in place
(``signoff run signoff/lissome_ramp.toml``), the model's agreement row and
the gated counter's five rows included (sections 11 and 14). Each drawn
cell's own configuration ends SIGNOFF PASS. The stretch goal of 40 MHz of
mirror bandwidth is missed (30.3 MHz at ff_hot, extracted). The jitter goal
is met as an estimate from .noise.

The converter's gain spread in mismatch is closed. Full scale over 20
mismatch samples is listed below for the first comparator (conv_sweep with
``--samples 20``, schematic mirror, with and without the comparator's wire
loads), the present comparator before Rz (conv_sweep with ``--samples 20``,
mirror extracted) and the converter with Rz (``make spread``, section 15.1).

.. list-table::
   :header-rows: 1

   * - Corner
     - First comparator, sigma
     - Present comparator, sigma
     - Present comparator, range, MHz
     - f at 20 uA, sigma
     - With Rz, sigma and range, MHz
   * - ss_cold
     - 4.61% (4.52% with wire loads)
     - 0.80%
     - 7.61 to 7.80
     - 0.95%
     - 1.12%, 8.55 to 8.97
   * - ff_hot
     - 5.01% (4.92% with wire loads)
     - 0.77%
     - 9.91 to 10.19
     - 0.94%
     - 1.11%, 10.87 to 11.38

Four budgets of the plan are missed, none of them a row of the
specification. The effective dead time is 4.70 ns at ss_cold_lowrc and
-4.64 ns at ss_hot against 4 ns, after the four attempts at Rz of
section 6, and it stands in the pending list with that best figure. The
nonlinearity of 1% that it serves holds at every corner (0.72% at worst).
The comparator delay is 6.96 ns at tt and up to 8.07 ns against 1.5 ns
(comparator_delay, 4 mV/ns ramp, crossing of 0.4 V, extracted comparator),
after the five circuit attempts of section 8, and it stands in the pending
list with that best figure. Drawing added 1.6 ns to the schematic's 5.40 ns
at tt (section 4.5). The budget exists for the dead-time bow of the
transfer curve, about (I Td / Q) / 6 of full scale. With the measured
delay, the raw dead time is 11.3 to 15.3 ns (section 6), and before Rz the
bow was 1.52 to 2.12% on 15 evenly spaced inputs. Rz now cancels most of
it, so the rows that the budget serves hold with the delay as it is, and
the model carries the delay against slope. No sixth circuit attempt was
made. A regenerative second stage would reopen every converter row at every
corner and the mismatch runs. It stays the next candidate, since a shorter
raw dead time would also bring the effective dead time within its 4 ns. The comparator's current exceeds its 35 uA budget in some
mismatch samples at ff_hot (up to 36.9 uA in 30 samples), while the
converter's supply current at tt keeps 44 uA of margin. The fout edge is
1.14 ns at ss and 0 C against the 1 ns budget that the plan sets at ss_hot,
where it is 0.88 ns. Magic's resistance extraction of the integrator, run
outside the sign-off, puts Ron C at 0.62 ns at ss_hot against the plan's
0.55 ns (section 4.4). The sign-off extracts capacitance only, where Ron C
is 0.48 ns at ss_hot.
