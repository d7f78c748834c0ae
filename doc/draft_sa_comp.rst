==============================
Drawn comparator (sa_comp)
==============================

``layout/sa_comp.tcl`` draws the schematic ``spice/sa_comp.spice`` from the
kit's Magic generators and the helpers of ``layout/draw.tcl``. Every finger
keeps the schematic's finger width. The schematic lost its Cw capacitors,
gained the off end dummies of section 1.2, and its junction areas and
perimeters follow the drawn stripes: each stripe is shared equally by the
fingers that touch it. The set-reset latch and the output inverter are
twice their first widths (section 3.3). No other size changed.

Every figure names the run that made it. Extracted figures come from the
capacitance-only extraction of ``signoff extract`` and ``signoff sim``, so
strap resistance is not simulated. It is computed by hand in section 2.

1 Layout
========

1.1 Floorplan
-------------

The input pair fills the top of the cell in four rows of 62 fingers
(10 um, L = 0.5 um), with the tail row above them. Below the pair lie the
comb rows: the latch pfets and the pfets of the set-reset latch in a row
under a VDD rail, a channel of metal3 tracks, and the nfets in a row over the
VSS rail. The cell is mirrored about its vertical centre line: XP and INP
leave on the left, XN and INN on the right.

The pair rows alternate their channels. The drain channels between rows 0
and 1 and between rows 2 and 3 hold the gate straps of both rows, and the
tail channels above row 0, between rows 1 and 2 and below row 3 hold the
gate straps and an n-tap each. A stripe that meets the same net in the
next row across its channel runs through on metal2, so the drains of rows
0 and 1 (and 2 and 3) and the tail stripes of rows 1 and 2 form continuous
columns. Metal3 bands cover the rows: a tail band over the half of each row
beside a tail channel, and an XP and an XN band over the halves beside a
drain channel. Every drain column runs under both X bands of its channel
and drops into its own through a via2 field, so the two X nodes see the
same overlaps. The INP gates are contacted on top of every row and the INN
gates below, each set strapped on metal1 to a metal2 column at its own edge.

Metal4 spines join the bands at both edges: the three tail bands on both
sides, the XP bands on the left and the XN bands on the right. Each latch
pfet half takes its X node straight down on metal4 from the lower X band of
the pair onto a metal3 strap over its source stripes. The clock reaches the
tail on a metal4 line along the centre line, which crosses each X band and
each input strap once.

Each stripe of the pair and of the latch pfets carries metal1 and metal2
over the half of the row on its own channel's side only (the generator's
source and drain contacts anchored at opposite ends, ``viasrc`` and
``viadrn`` of 50%), so no source and drain run side by side on metal. This
cut the wiring between each X node and TAIL from 258 fF to 90 fF.

The comb channel holds nine tracks, from the top: Q, OUTP, an empty track,
OUTN, QB, OUT, CLKB, CLK and the X track. OUTP and OUTN lie between Q and QB
with a track between them, and two tracks lie between OUTN and CLKB, so both
outputs have the same neighbours. The X track is split, XP from the left spine to its
reset switch and XN from the right spine to its own, both at 22.9 um from the
centre line, and it is the lowest track, so no other stub crosses it. Each
track spans only its stubs. OUTP and OUTN share one span, as do Q and QB.

1.2 Matching
------------

The table gives the arrangement of each matched group.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Group
     - Arrangement
   * - Input pair
     - 60 two-finger units each (a drain stripe between two tail stripes),
       30 a row. Rows 0 and 1 take the pattern (ABBA) x 7 AB, rows 2 and 3
       its reverse, so that both devices share one centroid in x and y
       (point symmetry about the array centre). One dummy finger ends each
       row.
   * - Latch pfets
     - Two halves of four fingers each (9 um), placed A B | B A about the
       centre line, each half between two dummies. The gate columns of the
       A halves face the centre, so the two columns between each A and B
       half carry OUTN and OUTP side by side.
   * - Latch nfets
     - One row of two fingers each between dummies, A left and B right of
       the centre line.
   * - Reset switches
     - Mrop and Mron mirrored about the centre line next to the latch
       nfets, Mrxp and Mrxn mirrored at the row ends under the X spines.
   * - Set-reset latch
     - Set side left, reset side right, mirrored. Each side is a two-finger
       pfet row (the series pfets, their middle stripe SA or SB) and a
       two-finger nfet row (the parallel nfets), with the output gate
       contacted below on both.

Every end dummy has its gate and outer stripe on VDD (pfets) or VSS
(nfets), so each pfet dummy is an off device on its inner stripe's net.
These eight pair dummies and eight latch pfet dummies are in the schematic
(XMdpair, XMdlpp, XMdlpn), because LVS drops only shorted dummies. A dummy
shorted to a signal node would have put that node's whole junction area on
the dummy (section 5).

The extracted coupling capacitances of the two halves agree within 0.1 fF
for the pair and the X bands, and within 0.9 fF for every other pair of
mirrored couplings (``signoff extract signoff/orgbal_selftest.toml
sa_comp``). The largest are CLKB to XN (3.87 fF against 3.01 fF to XP),
OUTN to Q (1.98 fF against 1.44 fF from OUTP to QB) and OUTP to Q (4.73 fF
against 4.29 fF from OUTN to QB).

1.3 Area
--------

The cell is 62.0 by 93.9 um, 5828 um2 (``signoff run
signoff/orgbal_selftest.toml --only drc,lvs,pex``), with 1481 fF of wiring
capacitance. The table gives the largest parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - Pair rows with their channels
     - 49.3 x 47.4
     - 2340
   * - Tail, top channel and VDD rail
     - 62.0 x 8.7
     - 540
   * - Comb rows, channel and rails
     - 62.0 x 37.8
     - 2340
   * - Columns, spines and edge rails beside the pair
     - 2 x 6.4 x 47.4
     - 600

2 Drawn resistance
==================

The resistances were computed from the drawn geometry with the kit's Magic
extraction values: metal1 and metal2 0.125 ohm/sq, metal3 and metal4
0.047 ohm/sq, local interconnect 12.8 ohm/sq, mcon 9.3 ohm, via1 4.5 ohm,
via2 and via3 3.41 ohm per cut. The cuts were counted in
``build/layout/sa_comp.gds``. The currents are from the schematic at tt: the
supply current peaks at 3.7 mA when the tail turns on and averages 0.7 mA
while the X nodes rise (0.23 mA at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Path
     - Part
     - Resistance (ohm)
   * - Tail: VDD port to the pair sources. Budget 1.5 ohm to the farthest
       row, a drop of 5.5 mV at the 3.7 mA peak, under 2% of the 0.3 V
       overdrive at ss_cold. Every row holds equal A and B units, so the
       spread between rows gives no offset.
     - VDD rail from the port over the tail
     - 0.05
   * -
     - tail sources: 36 via2 and 108 via1 cuts
     - 0.14
   * -
     - tail drains: 96 via1 and 32 via2 cuts
     - 0.15
   * -
     - row 0: top band, 341 via2 and 465 via1 cuts
     - 0.02
   * -
     - rows 1 and 2: 44 via3 cuts, two spines of 21 um, 124 via3 cuts,
       band and cuts
     - 0.57
   * -
     - row 3: the spines on to the bottom band (42.6 um), 44 via3 cuts
     - 0.99
   * -
     - total to row 0, rows 1 and 2, row 3 (budget 1.5)
     - 0.36, 0.93, 1.35
   * - Pair drains to the latch pfet sources. Budget 0.5 ohm between XP
       and XN, 0.05 mV at the input at 1 mA through the latch pfets'
       0.093 mV per mV, and 5 ohm in all (2 ps with the X node).
     - rows 0 and 1: 450 via1 and 195 via2 cuts into the upper band,
       26 via3 cuts, 25.4 um spine, 26 via3 cuts
     - 1.34
   * -
     - lower band to each half: 6 via3 cuts, 17 um drop of 1.4 um, 27 via3
       and 30 via2 cuts onto the strap, 36 via1 cuts; two halves in
       parallel
     - 0.75
   * -
     - total from rows 0 and 1, from rows 2 and 3 (budget 5)
     - 2.1, 0.8
   * -
     - XP less XN: the XP drops are 1.5 um longer (budget 0.5)
     - 0.03
   * - Latch: X strap through the pfet, OUT track and nfet to VSS. Budget
       25 ohm, which takes under 5% from the latch nfet's gm of about
       2 mS in regeneration, and 2 ohm between the sides, 0.6 mV at 0.3 mA,
       under 0.01 mV at the input.
     - pfet sources: strap via2 and via1 of two halves
     - 0.12
   * -
     - pfet drains: four stubs of one via2, one via3 and one via3 cut at the
       track each, 6 um of metal4
     - 2.7
   * -
     - OUT track from the pfet halves to the nfet, 9 to 16 um of 0.6 um
       metal3
     - 1.0
   * -
     - nfet drain: 7.7 um of metal2 and one via2 cut (OUTN), 9.7 um (OUTP)
     - 7.0, 7.9
   * -
     - nfet sources: two stubs of metal2 and one via2 cut each
     - 2.3
   * -
     - total A side, B side (budget 25, difference 2)
     - 13.1, 14.0

The metal1 over each pair stripe covers the half on its channel's side, so
the far half of each finger reaches metal through 5 um of local
interconnect. For the sources this acts as about 0.25 ohm of common source
resistance, the same for A and B. The nfet drain stubs, one via2 cut each,
are the weakest part of the latch path. Two cuts would take 1.7 ohm off
each side.

3 Extracted against schematic
=============================

3.1 Decision time and kickback
------------------------------

``benches/cmp_time.sp`` clocks two comparators at 80 MHz through the kit's
clock gate, one at +1 mV and one at -1 mV about 0.37 V, each input fed from
a DC level through a 5 kohm and 2 pF stand-in of the detector's output
filter. Each set-reset latch starts holding the other decision, so the first
firing must flip OUT. The bench prints the decision time (clock to OUT at
half the supply, the larger of the two signs), both decisions, and the
change of each input difference from just before the first firing to just
before the next one, 50 ns later.

The table gives the runs ``signoff sim signoff/orgbal_selftest.toml cmp_time
--corner C`` (extracted) and the same with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - decide_ns, extracted
     - decide_ns, schematic
     - kick_mv, extracted
     - kick_mv, schematic
   * - tt
     - 2.08
     - 1.50
     - 0.140
     - 0.092
   * - ss_hot
     - 3.12
     - 2.24
     - 0.199
     - 0.144
   * - ss_cold
     - no decision within the 6.15 ns high phase
     - 4.74
     - 0.055
     - 0.148
   * - ff_cold
     - 1.41
     - 1.02
     - 0.096
     - 0.058

Both decisions have the right sign at every corner in both views, except the
extracted ss_cold run, where neither comparator flips OUT before the clock
falls. With the clock held high for 10 ns (a copy of that run's deck outside
the project), the extracted comparator decides in 6.69 ns at +1 mV and
6.98 ns at -1 mV, against the 6.0 ns of the row comparator_decision. The
kickback stays under the 0.3 mV target at every corner. At ss_cold it is
small only because no decision is made.

3.2 Where the time goes
-----------------------

At ss_cold the X nodes rise at 0.3 V/ns in the extraction against 0.55 V/ns
in the schematic, and the latch starts to regenerate 1.8 ns later. The
wiring was removed from copies of the extracted deck one group at a time
(outside the project, 10 ns clock, ss_cold). Without any wiring the
extraction decides in 4.70 ns, as the schematic does. The table gives the
time with the wiring of one group of nets alone, in the layout before the
set-reset latch was widened.

.. list-table::
   :header-rows: 1

   * - Wiring kept
     - Decision at ss_cold (ns)
   * - none
     - 4.70
   * - XP and XN
     - 5.96
   * - OUTP and OUTN
     - 5.52
   * - INP and INN
     - 5.49
   * - Q and QB
     - 5.68
   * - TAIL
     - 5.15
   * - CLK and CLKB
     - 4.92
   * - all
     - 7.56

Most of the X node wiring is the coupling of the pair's own stripes and
gates: 280 fF of wiring on each X node (90 fF to TAIL, 53 fF to its own
gate, 72 fF between XP and XN), against the 6 fF that the schematic carried.

3.3 Set-reset latch
-------------------

With Q and QB drawn (13 to 22 fF), the set-reset latch of 2 um pfets and
0.5 um nfets slowed the decision at ss_cold by 0.65 ns. At twice those
widths (and twice the output inverter) the extraction decided 0.4 ns sooner
(7.42 to 7.02 ns, a copy of the extracted deck with the widths scaled), for
0.4 fF more on each output. In the schematic it moved the decision at
ss_cold from 4.81 to 4.74 ns.

3.4 Offset
----------

The systematic offset was bisected on the comparator alone, with ideal DC
inputs at 0.37 V and the set-reset latch started in each state, in a deck
outside the project on the extracted netlist at tt. It is -0.10 mV with
either state, against +0.001 mV in the schematic. A first cut with CLKB on
the track next to OUTN and XN next to OUTP decided +1 mV and -1 mV alike in
the bench (section 5).

3.5 CPU time
------------

One cmp_time run on the extracted netlist (312 devices, one a finger) takes
18.5 s of user time in ngspice at tt, and 1.6 s on the schematic.

4 Verification
==============

``signoff run signoff/orgbal_selftest.toml --only drc,lvs,pex`` passes for
sa_comp: no violation in KLayout or Magic, 26 devices and 6 ports matched,
1481 fF of wiring. The other three cells of that configuration are not
drawn in this branch. The row comparator_decision (max 6.0 ns, every
corner) holds at tt, ss_hot and ff_cold and fails at ss_cold.

5 Failures
==========

Each failure met while drawing is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Tcl error in end_dummies for the X node resets
     - The stripe lists read a name that begins with X as a dummy, and the
       X nodes are XP and XN
     - The script names them VXP and VXN
   * - LVS: XP and XN each on 60 INP and 60 INN fingers
     - The via2 fields of rows 2 and 3 followed the pattern of rows 0 and 1
     - Each drain channel takes its own rows' pattern
   * - LVS: the tail gate apart from CLKB
     - A via3 of 0.28 um gets no cut in Magic
     - 0.32 um
   * - m3.3cd and met3.3d between bands; met3.6 at the CLKB drop
     - Bands over 3 um wide need 0.4 um spacing; the drop's metal3 was
       under 0.24 um2
     - 0.4 um between bands, a 0.6 um metal3 pad with 0.4 um round it
   * - m3.2 and m4.2 at the set-reset pfets
     - Single-finger pfets 0.44 um apart each sent a metal3 pad and a
       metal4 stub down
     - The series pfets of each side drawn as one two-finger row, its
       middle stripe without a stub
   * - Both signs decided alike at tt, the -1 mV one wrong
     - CLKB ran beside OUTN (7.9 fF) and XN beside OUTP
     - Track order with OUTP and OUTN between Q and QB, CLKB two tracks
       away, the X track split and moved to the bottom
   * - Extracted decision 2.8 ns at tt against 1.5 ns, none at ss_cold
     - Every dummy shorted to a signal node carried that node's whole
       junction area in the extraction (393 um2 on TAIL, 200 um2 on each X)
     - Dummies off on the supplies, listed in the schematic
   * - Still no decision at ss_cold
     - Stripe-to-stripe coupling of the pair (258 fF from each X node to
       TAIL) and long Q and QB tracks
     - Metal on half of each stripe (90 fF), set-reset latch at twice its
       widths; 6.98 ns remains
   * - -0.5 mV of offset after the set-reset latch was moved right of the
       latch to shorten Q and QB
     - The two outputs then had different neighbours
     - Set and reset sides mirrored again, -0.10 mV

6 Open points
=============

- The row comparator_decision fails at ss_cold: 6.98 ns (10 ns clock,
  extracted) against 6.0 ns. The wiring of the pair's 240 fingers adds
  about 280 fF to each X node, which the schematic's 6 fF did not foresee.
  A remedy is a sizing matter for the schematic: a shorter pair at the same
  area mismatches more, and a larger latch loads the outputs. The input
  common mode rises from 0.37 V to 0.50 V during a firing at ss_cold, which
  takes 0.13 V from the pair's overdrive. More output capacitance at the
  detectors would hold it lower.
- CLKB couples 0.86 fF more to XN than to XP and 0.4 fF more to OUTN than to
  OUTP. The B halves of the latch pfets flank the centre line that CLKB
  runs up.
- ``make layout-pictures`` writes a PNG of 440 kB, because the 250 fingers of
  the pair leave little for the compression at 1200 pixels.
- Magic's extraction puts the whole junction area of a node on any device
  whose source and drain are that node. Shorted dummies on signal nodes in
  other blocks (bias_mirror's Mrin, Mric and Mrc) carry it too.
