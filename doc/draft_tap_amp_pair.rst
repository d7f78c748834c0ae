.. ==============================================================================
.. draft_tap_amp_pair.rst  drawn tap amplifier pair, for the design record
.. ==============================================================================

13 Tap amplifier pair
=====================

Both tap amplifiers are drawn as one cell, ``tap_amp_pair``, so that their
input devices, current sources and load resistors can share one centroid.
``spice/tap_amp_pair.spice`` holds the devices of both amplifiers with the
sizes of ``spice/tap_amp.spice`` and no wiring capacitors, and
``layout/tap_amp_pair.tcl`` draws it from the kit's Magic generators and the
helpers of ``layout/draw.tcl``. The ports are VDD, VSS, INA, INB, OUTA, OUTB,
VTB, VCS and VCAS, in this order. ``spice/tap_amp.spice`` is kept as it was.

Every figure below names the run that made it. Extracted figures come from
the capacitance-only extraction of ``signoff extract`` and ``signoff sim``, so
no strap resistance is simulated. The strap resistances are computed by hand
from the drawn geometry in section 13.4.

13.1 Floorplan
--------------

The cell is drawn in rows, from the top: the gate bias resistors' VTB track,
the VDD rail over the load resistors, channel 1 (OUT_A, VCAS, OUT_B), the
cascodes, a p-tap strip, channel 2 (G_A, G_B, X_A, X_B), the input devices,
channel 3 (S_A, S_B, VCS), the current sources, a p-tap strip under the VSS
rail, and the two 5 pF source capacitors. Every source and drain plate of a
row leaves as a metal2 stub or tongue to its net's metal3 track, and every
gate column rises to its track. A is drawn left of the centre line and B
right of it wherever the two are not interleaved: the coupling capacitors,
the gate bias resistors, the cascodes, the source capacitors and the output
ports.

Cc stands beside the rows at the level of the input devices, A mirrored so
that both bottom plate straps, which carry INA and INB, face outward. Its top
plate reaches the end of the G track on metal4. Rg rises from the G track end
beside the rows to the VTB track over the VDD rail. Cs hangs under the VSS
rail with its bottom plate joined to it, and its top plate rises on a metal4
strap over the current sources to the S track, so that the source node's
path is about 17 um of a 4.7 to 4.9 um wide strap.

13.2 Matching
-------------

The table gives the arrangement of each device. Every MOS part keeps the
schematic's finger width, because the kit bins its models by finger width,
and every part of a row is the same translated cell, so that A and B parts
differ only in their position.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Drawn
     - Arrangement
   * - Min
     - 2 parts of 6 x 4 um, L = 0.15 um, each with a dummy finger at both
       ends
     - A B B A about the centre line, gate columns on the outer side of each
       part. The centroids of A and B coincide at x = 0.
   * - Mcs
     - 2 parts of 18 x 10 um, L = 0.5 um, each with a dummy finger at both
       ends
     - A B B A under the input devices, with the same centre line
   * - RL
     - 2 bars of 2.85 x 14 um in parallel for each amplifier, one
       generator array of six bars
     - D A B B A D, the dummy bars tied to VDD at both heads
   * - Mc
     - 6 x 4 um in one row with end dummies
     - A left and B right, mirrored about the centre line. Split cascodes
       would add a drain stripe (about 1.2 fF) to each output, and the
       cascode's mismatch moves only its source node.
   * - Cc, Rg, Cs
     - as the schematic
     - mirrored about the centre line

RL was one 5.73 um bar. Two 2.85 um bars in parallel have the same area, and
so the same mismatch, and the kit's model gives them 0.5% more resistance
(the head resistance per um of width is the same, the width bias is
doubled). With the split, the schematic bench gives 3.372 and 2.614 of gain
at tt and ss_hot against 3.368 and 2.6125 with one 5.73 um bar (``signoff
sim signoff/orgbal_selftest.toml tap_pair --corner C --schematic``, the second
pair of figures with a scratch copy of the schematic holding one bar).

The tracks of A and B have the same length and layer: each A track is the
mirror image of its B track (G, OUT) or both span the same width (X, S).
The output tracks carry VCAS between them, so that each has the same
neighbour. The load stubs of A cross one more track than those of B, and the
cascode stubs of B cross one more than those of A, so both outputs carry
two crossed stubs each. The extraction gives OUTA 13.8 fF and OUTB 12.8 fF of
wiring. Most of the difference (0.6 fF) is the coupling of the A bars' heads
to the dummy bars beside them, which are at VDD.

13.3 Area
---------

The cell is 105.3 by 113.7 um, 11973 um2 (``signoff run
signoff/orgbal_selftest.toml --only drc,lvs,pex``). The two source capacitors
take 105.3 by 50.4 um, 44% of it. The rows above them are 70.5 um wide.

13.4 Drawn resistance
---------------------

The extraction is capacitance only, so the resistance of the paths that
carry signal current was computed from the drawn geometry with the kit's
Magic extraction values (metal1 and metal2 0.125 ohm/sq, metal3 and metal4
0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm per cut). The cut counts
were taken from ``build/layout/tap_amp_pair.gds``. The table gives each path
with its budget and reason.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Path
     - Part
     - A (ohm)
     - B (ohm)
   * - Min source to the Cs top plate. Budget 1.0 ohm, 1% of 1/gm, which
       costs under 0.1 dB of gain
     - source stripes, 4 x 5 via1 per part
     - 0.23 per part
     - 0.23 per part
   * -
     - source plate and tongue (metal2, 4.1 um wide)
     - 0.09 per part
     - 0.09 per part
   * -
     - via2 onto the S track, 30 per part
     - 0.11 per part
     - 0.11 per part
   * -
     - S track (metal3, 1.5 um) to the strap, near and far part
     - 0.15 and 0.37
     - 0.14 and 0.30
   * -
     - via3 field (33 and 30 cuts) and metal4 strap to the plate
     - 0.27
     - 0.27
   * -
     - total, both parts in parallel
     - 0.61
     - 0.59
   * - Mcs source to the VSS port. Budget 0.5 ohm, 0.5 mV at 0.9 mA, about
       0.4% of the stage current
     - 10 x 15 via1 and 429 via2 per part, source band to the rail
     - 0.05 per part
     - 0.05 per part
   * -
     - rail and Cs bottom plate to the port at the centre
     - 0.05
     - 0.03
   * -
     - total
     - 0.08
     - 0.06
   * - VDD port to OUT through RL. Budget 8.6 ohm, 1% of RL
     - VDD rail (metal3, 1.9 um) to the bar, via2 (24) and via1 (35) on the
       top head
     - 0.38 per bar
     - 0.30 per bar
   * -
     - bottom head via1 (35), stub (metal2, 0.4 um) and one via2 onto the
       OUT track
     - 4.9 per bar
     - 4.0 per bar
   * -
     - total, two bars in parallel
     - 2.65
     - 2.14
   * - Cascode drain to the OUT port. Budget 8.6 ohm, 1% of RL
     - drain stripes, 3 x 5 via1
     - 0.3
     - 0.3
   * -
     - two stubs (metal2, 0.4 um) with one via2 each, in parallel
     - 2.0
     - 2.5
   * -
     - OUT track (metal3, 0.5 um) to the port
     - 0.5
     - 0.5
   * -
     - total
     - 2.8
     - 3.3

Every path holds its budget. The load paths differ between A and B by
0.5 ohm, 0.06% of RL, which moves the ratio by 0.005 dB. The single via2 of
each output stub sets most of the output path, and a second cut in each
would halve it.

13.5 Pair bench
---------------

``benches/tap_pair.sp`` holds two copies of the pair, one biased in test mode
(DET_EN high) and one in normal mode (DET_EN low), each from its own
``bias_mirror`` schematic and 50 uA reference. Each tap is driven through the
balun's output impedance (170 ohm on INA, 57 ohm on INB) and carries the
mixer quad fixture. Each output is loaded with 80.0 fF, the input of cap_div
with its detector in the through state at tt (a hand-run AC at 2.5 GHz of
the two schematics with their bias). A plain capacitor was chosen over the
divider's capacitors, because it keeps the load the same in every view and
at every corner, so that the bench judges the pair alone. An AC run at
2.5 GHz prints the gains from each tap to its output, ratio_db (A over B in
test mode), the tap input capacitance of each amplifier in both modes with
cin_ff the largest, and shift_db (the change of the tap ratio on entering
test mode).

One run takes 2.3 to 3.7 s of user time in ngspice (the run's own command,
three times), most of it the kit's model library, and 3.6 s through
``signoff sim`` with the extraction. The configuration of the self-test
blocks holds two rows on the bench:

- tap_pair_ratio: tap_pair.ratio_db, at least -0.1 and at most 0.1 dB, at
  every corner
- tap_input_cap: tap_pair.cin_ff, at most 65 fF, at tt alone, because the
  plan sets the tap load at typical

13.6 Extracted against schematic
--------------------------------

The table gives the bench at the four corners, extracted (``signoff sim
signoff/orgbal_selftest.toml tap_pair --corner
tt,ss_hot,ss_cold,ff_cold -j 2``) and as schematic (the same with
``--schematic``, one corner at a time).

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ratio_db
     - extracted
     - -0.024
     - -0.021
     - -0.030
     - -0.010
   * -
     - schematic
     - +0.009
     - +0.008
     - +0.007
     - +0.013
   * - gain_a
     - extracted
     - 2.972
     - 2.305
     - 3.277
     - 3.091
   * -
     - schematic
     - 3.372
     - 2.614
     - 3.743
     - 3.433
   * - gain_b
     - extracted
     - 2.980
     - 2.311
     - 3.288
     - 3.095
   * -
     - schematic
     - 3.368
     - 2.612
     - 3.740
     - 3.428
   * - cin_ff (fF)
     - extracted
     - 74.71
     - 71.83
     - 77.00
     - 72.61
   * -
     - schematic
     - 58.73
     - 56.38
     - 60.67
     - 56.98
   * - shift_db
     - extracted
     - -0.016
     - -0.014
     - -0.023
     - +0.005
   * -
     - schematic
     - +0.009
     - +0.011
     - +0.004
     - +0.026

The ratio and the shift hold at every corner. The extracted gain is 12% under
the schematic's, and 2.31 at ss_hot against the target of about 2.5. The tap
input is 74.7 fF at tt against the limit of 65 fF, so tap_input_cap is
missed (section 13.8).

The extraction adds about 13 fF of wiring to each output and 14 fF to each
gate side. The table splits the tap input at tt, from the capacitors of
``build/extracted/tap_amp_pair.spice``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Share
     - Wiring (fF)
     - At the tap (fF)
   * - Schematic, test mode
     -
     - 58.7
   * - Cc bottom plate and IN strap to the substrate
     - 4.05
     - 4.05
   * - IN to the S track under Cc
     - 0.75
     - 0.75
   * - Gate side: Min parts alone (gate to VSS, source and drain)
     - about 7.3, 1.7 of it to X
     - about 5
   * - Gate side: tracks, columns, Rg head and Cc strap
     - about 7.0, 1.2 of it to the other gate
     - about 5
   * - Cc top plate strap over its bottom plate (metal4 over metal3)
     - 13.2
     - about 0.6
   * - Extracted, test mode
     -
     - 74.7

The share of the Min parts comes from one 6-finger part extracted alone in
Magic (gate to VSS 1.65 fF, to source 1.14 fF, to drain 0.87 fF per part), so
it is fixed by the device and its finger count. Magic counts the metal4 of a
MIM top plate against the metal3 under it, although the capacitor plate lies
between them (13.2 fF on each Cc, 4.6%, and about 200 fF on the balun's Cc). The
gate-drain and gate-gate shares count about twice, because X and the other
gate swing against the gate.

13.7 Verification
-----------------

``signoff run signoff/orgbal_selftest.toml --only drc,lvs,pex`` passes every
item of tap_amp_pair: DRC clean in KLayout and Magic, LVS matched (16 devices
and 9 ports), and 886.5 fF of wiring. The items of the other three cells fail
because their layouts are not in this branch. The extraction holds 140
devices: 128 nfet fingers (108 live, 20 dummies), 6 res_high_po_2p85 bars, 2
res_high_po_0p35 and 4 MIM capacitors. ``signoff extract
signoff/orgbal_selftest.toml tap_amp_pair`` runs the match in about 2 s.

13.8 Failures
-------------

Each failure met while drawing is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - LVS: the Cc top plates on nets of their own
     - The via3 onto the G track was 0.3 um square, too small for a cut
       inside Magic's border, and it overlapped the Rg via2, which clips it
     - via3 areas of 0.4 um, clear of every via2
   * - capm.2b (KLayout) and capm.11 (Magic) between the two Cs
     - Their bottom plates were 1.0 um apart
     - 1.6 um between the plates
   * - ratio_db -0.093 dB at tt on the first extraction
     - OUT_A lay beside VCAS and OUT_B did not (OUTA 14.7 fF against 12.9 fF)
     - Channel order OUT_A, VCAS, OUT_B: -0.028 dB
   * - m3.2 and met3.2 between the VTB track and the VDD rail
     - Wider gate track spacing lifted the rails but not Rg
     - Rg placed from the VDD rail
   * - tap_input_cap missed, three attempts at tt
     - See section 13.6
     - First draw 76.06 fF. Upper p-tap moved off the gate tracks and the
       gate tracks 1.2 um apart: 75.02 fF. Gate tracks 2.0 um apart:
       74.69 fF (74.71 fF in the final cell). Still missed.

13.9 Open points
----------------

- tap_input_cap is 74.7 fF at tt against 65 fF, and the gain at ss_hot is
  2.31 against about 2.5. The schematic's wiring estimates (3 fF at IN, 3 fF
  at the gate, 5 fF at the output) are under the drawn 4.8, about 14 and
  13 to 14 fF. The Min parts and the cascode's stripes (OUT to X 5.8 fF) set
  about half of it, so a layout alone will not close it. A smaller input
  device or Cc, weighed against the gain, is for the schematic.
- A cross-quad of the input device (A B over B A) would shorten each gate
  track from about 25 um to about 10 um, worth perhaps 3 fF at the gate.
- The levels above still instantiate ``tap_amp`` (the self-test level, the
  core and IIP3 benches and the model blocks). With the pair they will see
  the extracted loads above, which lower the deciding voltage.
