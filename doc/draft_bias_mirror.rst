.. ==============================================================================
.. draft_bias_mirror.rst  bias_mirror layout for the tap amplifier revision
.. ==============================================================================

=================================================
bias_mirror layout for the tap amplifier revision
=================================================

bias_mirror now also biases the two tap amplifiers, and its detector gate
bias and bleed bias were resized for the larger detector amplitude.
``layout/bias_mirror.tcl`` draws the schematic ``spice/bias_mirror.spice`` as
it stands, from the kit's Magic generators and the helpers of
``layout/draw.tcl``. No device size was changed for the layout, and every
finger keeps the schematic's finger width, because the kit bins its MOS
models by finger width (orgbal design notes, section 6.7).

Every figure below names the run that made it. Extracted figures are from the
capacitance-only extraction of ``signoff extract`` and ``signoff sim``, so no
strap resistance is simulated. The strap drops are computed by hand from the
drawn geometry in section 4.

1 Floorplan
===========

The block keeps the comb structure of the drawn revision. The pfets form one
row under the VDD rail and the small nfets one row over the VSS rail, with a
channel of 18 metal3 tracks between them, one per net. Each source or drain
stripe leaves as a vertical stub, to its rail or to its net's track, on
metal2 from the nfets and on metal4 from the pfets, so that the two rows'
stubs cross the channel without meeting. Three parts do not fit that
pattern and are placed around it:

- The three MIM capacitors stand on the VSS rail right of the nfet row, with
  their bottom plates merged into the rail. Each top plate is strapped up on
  metal4 to its track. The capacitor nets are the three lowest tracks, and
  each strap is placed clear of the pfet stubs that reach a lower track.
- The bleed reference Mbd (16 fingers of 8 um at L = 8 um, 134 um long) is a
  row of its own under the VSS rail. Its sources rise onto the p-tap strap
  under the rail, and its drains and gate fall to two low tracks (IBLEED,
  BLDRN), which join their channel tracks through a metal4 spine left of the
  taps.
- Rs, Rx and Roff stand in a column right of everything else, top heads under
  the channel. The VSS heads of Rs and Rx drop onto the VSS rail, which runs
  across the column. The bottom head of Roff (VBR) rises on metal4 past the
  top head to its track, and Roff sits low enough that the metal3 at that
  head stays under the VSS rail.

The table gives the order of each row from the left.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Row
     - Devices from the left
   * - pfets
     - Mbp, Mvp, Mtd, Mtca (PTEST mirror, 10 um mirrors either side of the
       diode), Menp, Mtoff, Mboff, Mttb, Mtcs, then the balun mirror Mbp2a,
       Mbp1a, Mbp0, Mbp1b, Mbp2b
   * - nfets
     - Mbn, Mref, Mtm (IREF mirror, diode in the middle), M2r, Mrin, Mric,
       Mrcs, Mrc, Mvd, Menn, Mtsw, Mvoff, Mcoff, Mbsw, then Ctb, Ccas, Cvbd
   * - under the VSS rail
     - Mbd
   * - column
     - Rs, Rx, Roff

2 Matching
==========

The balun mirror keeps its drawn arrangement: M2 feed part (7 fingers), M1
feed half (7), diode (2), M1 feed half (7), M2 feed part (6), all 10 um
fingers at L = 1 um, so that the three share one centroid. Each part ends in
dummy fingers shorted to the stripe beside them. The tap amplifier feeds
Mttb and Mtcs are single 10 um fingers side by side left of the balun mirror,
with the same stripe order and end dummies, so that the two 25 uA currents
match each other.

Mrin and Mric set the operating point of both tap amplifiers together. They
stand side by side in the nfet row, each one live finger of 1.34 um at
L = 0.15 um between two dummies, with the same stripe order (drain left,
source right), the same orientation and the gate strap on the same side.
Below L = 0.26 um the generator contacts alternate fingers at opposite ends,
so the live middle finger of three is contacted on top alone.
``comb_row_lone``, a helper added to ``layout/draw.tcl``, draws that case.
Mrc uses the same helper.

Mbd has no dummies. At L = 8 um an end finger differs from an inner one by
far less than the mismatch between Mbd and the detector sinks that it
mirrors into, and two dummies would add 16.6 um to a row that already sets
the block's width.

3 Area
======

The block is 147.7 by 70.2 um, 10367 um2 (``signoff run
signoff/orgbal_core.toml``), against 5253 um2 for the drawn revision. The
table gives the largest parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - Mbd row
     - 133.2 x 8.9
     - 1190
   * - Balun mirror
     - 60.9 x 11.0
     - 670
   * - Ctb, Ccas, Cvbd
     - 3 x 17.7 x 16.2
     - 860
   * - Channel, 18 tracks
     - 144 x 18
     - 2600
   * - Resistor column
     - 6.6 x 29.6
     - 200

The width is set by the Mbd row. About 12 by 17 um right of Cvbd and
19 by 20 um right of the pfet row are empty, because the resistor column must
stand clear of the Mbd row.

4 Drawn resistance
==================

The extraction is capacitance only, so the straps' drops were computed from
the drawn geometry with the kit's Magic extraction values (metal1 and metal2
0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, via1 4.5 ohm, via2 and via3
3.41 ohm per cut) and the operating currents. The rails are fed from their
ports at the left end. The table gives the drops.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Path
     - Current
     - Drop
     - Effect
   * - VG1 track, farthest M1 feed stripe to the port
     - 350 uA
     - 2.58 mV
     - None, the feeds are current sources
   * - VDD rail, port to the far end, metal3 and metal4 with the n-tap strap
     - 775 uA (947 uA in test mode)
     - 1.16 mV (1.22 mV)
     - Mirror errors, below
   * - M2r sources to the VSS rail, through a plate and 10 via2 cuts
     - 325 uA
     - 0.31 mV
     - Raises VG2, so M2's current by about 0.3%
   * - VSS rail, port to M2r
     - 475 uA (647 uA)
     - 0.24 mV (0.34 mV)
     - Raises VG2, so M2's current by about 0.2 to 0.3%
   * - VSS rail, port to Rs and Rx
     - 475 uA (647 uA)
     - 0.33 mV (0.66 mV)
     - Raises VTB and VCAS by as much
   * - XRES track, Mrc to Rx
     - 50 uA
     - 0.40 mV
     - Raises VCAS by as much
   * - VBD track, Mvp to Roff
     - 40 uA
     - 0.41 mV
     - Raises VBD at the port by as much
   * - VBR track, Roff to Mvd
     - 40 uA
     - 0.30 mV
     - Raises VBD by as much
   * - SR track, Mrin to Rs
     - 25 uA
     - 0.22 mV
     - Raises VTB by as much
   * - pfet source stub (4.3 um of metal2 and one via2)
     - 50 uA per inner stripe
     - 0.27 mV
     - 0.13 mV more than the diode's stubs, which carry 25 uA each

The largest drop is 2.58 mV on the VG1 track, where it sets nothing. The
largest drop that sets a bias is in the VDD rail. Relative to the diode Mbp0
the feeds' sources sit 0.2 mV higher (Mbp2a) to 0.09 mV lower (Mbp2b), and
the common centroid leaves 0.07 mV on the M2 feed and 0.01 mV on the M1
feed. Mttb and Mtcs sit 0.41 and 0.33 mV higher than the diode, which at a
gm/Id of 7.2 to 8.4 /V (tt and ss_cold, schematic, read from the operating
point) gives them 0.3% more current than nominal and 0.07% between them.
Doubling the rail on metal4 cut these errors by about 40%. The inner
source stubs of the feeds carry twice the diode's current per stub, which
takes about 0.1% from both feeds.

The M2 replica M2r was first fed from the rail by its two stubs of one via2
each (3.0 ohm, 0.97 mV, about 0.9% on M2's current). Its sources now reach
the rail through a metal2 plate and a field of 10 via2 cuts, about 1 ohm.
M2's own source path in balun_core drops 0.33 mV at 8.25 mA (balun_core for
the tap amplifier load, section 7). With the rail's 0.24 mV, M2r's source
then sits about 0.2 mV higher than M2's, each against its own block's VSS
port, which is about 0.2% of M2's current. The drop between the two blocks'
VSS ports depends on the level above, which is not drawn.

5 Extracted against schematic
=============================

5.1 Core bench
--------------

The table gives the core bench at the four corners on three views:
both blocks extracted (``signoff sim signoff/orgbal_core.toml core --corner
C``), both schematic (the same with ``--schematic``), and balun_core
extracted with bias_mirror as schematic. The third view comes from a scratch
configuration outside the project, a copy of ``signoff/orgbal_core.toml``
with bias_mirror given ``layout = ""``, so that the difference to the first
view is bias_mirror's alone. The least gain, the signed worst imbalance and
phase error and the greatest S11 are taken over 2.3 to 2.7 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain (dB)
     - extracted
     - 16.349
     - 14.745
     - 16.965
     - 17.706
   * -
     - schematic
     - 16.635
     - 15.054
     - 17.340
     - 17.890
   * -
     - bias_mirror schematic
     - 16.349
     - 14.726
     - 16.943
     - 17.716
   * - Imbalance (dB)
     - extracted
     - -0.119
     - -0.127
     - +0.004
     - +0.081
   * -
     - schematic
     - +0.129
     - +0.136
     - +0.329
     - +0.183
   * -
     - bias_mirror schematic
     - -0.119
     - -0.085
     - +0.054
     - +0.057
   * - Phase error (deg)
     - extracted
     - +0.10
     - -1.32
     - +1.08
     - -0.61
   * -
     - schematic
     - +4.70
     - +3.93
     - +6.58
     - +2.71
   * -
     - bias_mirror schematic
     - +0.10
     - -1.28
     - +1.13
     - -0.63
   * - S11 (dB)
     - extracted
     - -15.1
     - -15.7
     - -15.0
     - -11.4
   * -
     - schematic
     - -18.0
     - -19.8
     - -17.8
     - -12.1
   * -
     - bias_mirror schematic
     - -15.1
     - -15.7
     - -15.0
     - -11.4

The extracted bias_mirror moves the least gain by -0.010 to +0.022 dB and
the imbalance by -0.050 to +0.024 dB against its schematic. The rest of the
difference to the schematic view, 0.18 to 0.38 dB of gain and 3.3 to 5.5
degrees of phase, comes from balun_core's extraction.
The row core_gain reads 14.745 dB at ss_hot, against the 12 dB limit.

5.2 Bias voltages
-----------------

The bias voltages were compared with a scratch operating-point deck outside
the project. It holds two copies of the core bench's circuit (balun_core,
bias_mirror, two tap amplifiers, dividers and detectors, the choke and a
50 ohm source, and the 50 uA reference fixture), one with DET_EN at VSS and
one at VDD, and prints the seven outputs after ``op``. It was run through a
scratch copy of ``signoff/orgbal_core.toml`` that lists it as a bench:
``signoff sim CONFIG biasop --corner tt,ss_cold``, the same with
``--schematic``, and the same on the configuration with bias_mirror as
schematic. The table gives the outputs at ss_cold in mV. At tt the three
views agree within 0.05 mV (VG1 1183.8, VG2 858.35, VTB 1069.4, VCS 704.56,
and in test mode VCAS 1378.5, VBD 803.74, IBLEED 648.5).

.. list-table::
   :header-rows: 1

   * - Output, ss_cold
     - Mode
     - Extracted
     - Schematic
     - bias_mirror schematic
   * - VG1
     - both
     - 1239.1
     - 1238.7
     - 1239.5
   * - VG2
     - both
     - 910.17
     - 908.98
     - 908.98
   * - VTB
     - both
     - 1145.0
     - 1144.7
     - 1144.7
   * - VCS
     - both
     - 753.07
     - 753.02
     - 753.02
   * - VCAS
     - test
     - 1444.5
     - 1444.5
     - 1444.5
   * - VBD
     - test
     - 877.48
     - 876.28
     - 876.28
   * - IBLEED
     - test
     - 695.29
     - 694.75
     - 694.75

In normal mode VCAS and VBD sit at VSS and IBLEED at VDD in every view, as
the schematic intends. No output differs by more than 5 mV. The largest
difference is 1.2 mV (VG2 and VBD at ss_cold). The extraction gives each
finger as a device of its own, where the schematic writes nf = 2, 12 and 16
for M2r, Mvd and Mbd, and the kit's models give a slightly different current
for one device of several fingers at ss_cold. With M2r written as two single
fingers, the schematic gives VG2 = 910.26 mV, the extracted value.

6 Verification
==============

``signoff run signoff/orgbal_core.toml`` ends ``SIGNOFF PASS``: DRC clean in
KLayout and Magic, LVS matched (36 devices and 11 ports of bias_mirror),
core_gain 14.745 dB at ss_hot, and the replica_source fault of balun_core
caught by LVS. The run took 17 s on 8 cores (28 s of CPU). ``signoff extract
signoff/orgbal_core.toml bias_mirror`` runs the match alone in about 3 s.
``build/layout/balun_core.gds`` was rebuilt with the new ``layout/draw.tcl``
and is identical in every layer to the one built before, and
``doc/balun_core.png`` is unchanged.

7 Sizes that may still move
===========================

Every size is a named value in the tables at the top of
``layout/bias_mirror.tcl``:

- The lengths of Rs, Rx and Roff are one entry each in the resistor table.
  The column follows any length, and Roff keeps its bottom head under the
  VSS rail.
- Mvd is written as 12 live fingers of 10 um. Another count of 10 um fingers
  is one edit. A total width that is not a multiple of 10 um needs another
  finger width, and so another model bin against the detectors.
- The capacitor sides are one entry each in the capacitor table, and the
  channel moves up with the largest side.

8 Failures
==========

Each failure met while drawing is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Tcl error in gate_straps for Mrin, Mric and Mrc
     - One live finger of L = 0.15 um between two dummies has its gate
       contact on one end alone, and gate_straps needs a live gate on every
       contacted side
     - ``comb_row_lone`` in ``layout/draw.tcl`` straps the live finger as a
       one-finger row
   * - LVS: Mbd as 16 separate devices, sources and drains on nets of
       their own
     - comb_row starts each stub at the device edge and ends it at the far
       side of its rail or track, which leaves 30 nm gaps at the stripes and
       50 nm at the tracks in a row above its tracks and under its rail
     - Metal2 over each stripe of the Mbd row and its gate column, over
       their whole length
   * - capm.2b (KLayout) and capm.11 (Magic) at the three capacitors
     - The lowest track sat 0.5 um above the bottom plates, against 1.2 um
       (1.34 um from the capacitor in Magic)
     - Channel 1.4 um above the plates
   * - LVS: VBR shorted to VSS after the channel moved up
     - The metal3 of Roff's via stack at its bottom head reached the VSS rail
     - A resistor whose bottom head is not VSS is placed with that head
       under the rail
   * - VG2 raised by 0.97 mV by M2r's source stubs (computed, section 4)
     - 325 uA through two stubs of one via2 each
     - Source plate and a field of 10 via2 cuts, 0.31 mV

9 Open points
=============

- Mrin and Mric use 1.34 um fingers and Mrc 1.28 um, while the tap
  amplifier's input device and cascode use 4 um fingers, which the kit
  models in another bin. At the same current density (18.7 uA/um) a
  1.34 um diode has 21 mV more Vgs than 12 x 4 um at tt, 23 mV at ss_hot,
  30 mV at ss_cold and 33 mV at ff_cold (scratch deck of two diodes,
  ``signoff sim CONFIG bin --corner C``, kit models). The amplifier's source
  node then sits that much above the 0.17 V across Rs. A replica of the
  amplifier's own finger is for the schematic to weigh.
- At ss_cold VCAS leaves Mtca 175 mV of drain-source voltage against a
  saturation voltage of 138 mV, and Mtca carries 45.3 uA against 48.6 uA in
  Mtd (``--schematic`` operating point of the scratch deck). At ss_hot the
  margin is 98 mV.
- The area doubled, mostly from the Mbd row, the capacitors and the channel.
  The channel could lose about two tracks to shared spans (SC and DETB on
  the IREF track), which was not done.
