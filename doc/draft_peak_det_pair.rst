13 Detector pair layout
=======================

Both peak detectors are drawn in one cell, ``peak_det_pair``, so that the two
rectifiers and the two bleed sinks can be matched side by side.
``spice/peak_det_pair.spice`` holds the devices of both detectors with the
sizes of ``spice/peak_det.spice``, and ``layout/peak_det_pair.tcl`` draws them
from the kit's Magic generators with the helpers of ``layout/draw.tcl``. No
device size was changed, and every device keeps the schematic's finger width
(6 um for the rectifiers, 8 um for the bleed sinks). ``make layout`` writes
``build/layout/peak_det_pair.gds`` and ``make layout-pictures`` writes
``doc/peak_det_pair.png``. The schematic has no Cw capacitors, because the
extraction now gives the wiring. ``spice/peak_det.spice`` is kept as it was,
and the levels above still instantiate it until they are switched to the
pair.

The cell's ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Function
   * - VDD
     - metal3
     - Rectifier drains, deep n-well and its ring
   * - VSS
     - metal3
     - Bleed sink sources, substrate taps, capacitor bottom plates
   * - INA, INB
     - metal2
     - Rectifier gates, one short stub above the well ring each
   * - OUTA, OUTB
     - metal4
     - Low-pass outputs to the comparator inputs
   * - IBLEED
     - metal3
     - Gates of both bleed sinks

HOLD_A and HOLD_B are labelled on their metal3 tracks as nets, not ports, so
that benches can probe them under a layout fault.

13.1 Floorplan and matching
---------------------------

The cell is mirror symmetric about its vertical centre line, with the A
detector on the left. From the top, the rows are:

- the two rectifiers in one deep n-well at the centre, with the hold
  capacitors left and right of it and the low-pass resistors between them;
- the HOLD_A and HOLD_B tracks on metal3, HOLD_A nearest the well;
- the bleed row, with the IBLEED track, the p-tap and the VSS rail under it;
- the two output capacitors, their bottom plates merged into the VSS rail.

Each rectifier is one row of six 6 um fingers at L = 0.5 um in a p-well
pocket of its own, stripes in the order XS S D S D S XS. The two end fingers
are dummies whose gates are tied to the outer stripe, which is the source, so
LVS drops them as shorted. The drains are the two inner stripes, and the
schematic's junction areas follow them (ad = 3.48, as = 5.22 um2). The B
pocket is the mirror image of the A pocket, and each sees the same n-well
distance on both sides.

Each rectifier was first split into halves in four pockets in the order
A B B A. The wiring that joins the halves put 8.0 fF on each gate (extracted),
2.6 fF of it between INA and INB, which counts twice because A and B are
driven in antiphase. At the bench's first source amplitude (225 mV) the
det_conv bench gave 136 mV at each gate where the schematic gave 146 mV
(``signoff sim signoff/orgbal_selftest.toml det_conv --corner tt`` with and
without ``--schematic``). The extracted cell without its wiring gave 146 mV
and with an ideal 8 fF on each gate 137 mV, so each fF on a gate costs about
0.75% of its tone. A linear threshold gradient would have to reach 15 mV/mm
across the 6.8 um pocket pitch to make 0.1 mV of offset, against about
1.4 mV of random sigma for the pair, so the common centroid bought little for
that loss. Each gate now leaves on one metal2 stub of 2.7 um and carries
4.4 fF (2.0 fF to VDD, 2.4 fF to its own HOLD, 0.03 fF to the other gate).

The two bleed sinks share one row of ten 8 um fingers at L = 8 um, in the
order dummy, A A B B B B A A, dummy, so that the two share one centroid. The
dummies are tied to the source, which is VSS. Source stripes shared between
A and B count half to each, so A has three source stripes and B two
(as = 6.96 and 4.64 um2). The sources are VSS and the body, so the difference
carries no signal. The drains rise to the HOLD tracks on metal2 stubs. The
gates are strapped under the row onto the IBLEED track, which keeps IBLEED
away from both HOLD tracks.

The hold and output capacitors of B are the mirror images of A's (the
generated MIM is flipped, so its bottom plate strap faces the centre on both
sides). Each hold capacitor's top plate is strapped on metal4 to its HOLD
track, and each low-pass resistor stands between its hold capacitor and the
well, HOLD head down to its track and OUT head up and over on metal4 to its
output capacitor.

13.2 Wells
----------

One deep n-well lies under both pockets. An n-well ring on VDD surrounds it,
0.4 um outside and 1.5 um inside its edge, with an n-tap all the way round,
and a 1.0 um bar of n-well separates the two pockets, so HOLD_A and HOLD_B
are two separate p-wells. Each pocket has a p-tap strip under its rectifier
on its HOLD, which is the rectifier's body. VSS is the only net that taps the
substrate. Drawn without the bar, the extraction joins the two p-wells and
LVS finds HOLD_A shorted to HOLD_B, so the match guards the bar.

The p-well to deep n-well junction, which CwWell (25 fF) stood for in
``spice/peak_det.spice``, is extracted by Magic only as an area capacitance
of 0.12 fF/um2 between HOLD and VDD, over the p-well that Magic forms around
the diffusion and the p-tap (about 41 um2, 5 fF), with no sidewall and no
bias dependence. The kit's pw2dn junction model gives about 20 fF for each
drawn pocket (49 um2 and 28.5 um of edge at 1.5 V of reverse bias, tt). About
15 fF from HOLD to VDD is therefore not simulated, 1.5% of the hold
capacitor, against AC ground on both sides. It moves the conversion by well
under 0.1% and the settling by about 0.3%.

13.3 Area
---------

The cell is 87.1 by 72.7 um, 6332 um2 (``signoff run
signoff/orgbal_selftest.toml --only drc,lvs,pex``, extracted layout). The
largest parts are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - Output capacitors, 2 pF each
     - 2 x 33.5 x 32.0
     - 2140
   * - Hold capacitors, 1 pF each
     - 2 x 24.3 x 22.8
     - 1110
   * - Bleed row with its ten fingers
     - 83.4 x 8.9
     - 740
   * - Rectifier well with its ring
     - 16.4 x 12.3
     - 200

The width is set by the bleed row, and about 30 by 11 um above the rectifier
well is empty.

13.4 Drawn resistance
---------------------

The extraction is capacitance only, so the resistance of the paths that carry
signal current was computed from the drawn geometry with the kit's Magic
extraction values (metal1 and metal2 0.125 ohm/sq, metal3 and metal4
0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm per cut) and the cut
counts of ``build/layout/peak_det_pair.gds``. A metal1 stripe fed from vias on
one half is counted as a third of that half's resistance at half the stripe's
current. The licon and mcon contacts inside the generated devices are not
counted, as in sections 6.4 and 11.7. Each budget and its reason are given
with the path.

- The drain of a rectifier sits 1.4 V above its source, so its resistance
  only lowers the drain voltage. 10 ohm at a peak current of 0.1 mA takes
  1 mV from it, which moves HOLD by microvolts.
- The source path carries the rectifier's charging pulses into the hold
  capacitor, whose reactance at 2.5 GHz is 64 ohm. 2 ohm is 3% of it, so the
  tone copy on HOLD, which costs about 10% of the conversion (section 9.2),
  grows by under 3% of itself.
- The bleed sink's source drop lowers its current by gm/Id (about 20 /V)
  times the drop. 5 ohm at 8 uA lowers it by 0.08%, which moves HOLD by
  about 0.03 mV, less for the difference of A and B.

The figures are the same for A and B except where both are given.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Path
     - Part
     - Resistance (ohm)
   * - VDD port to a rectifier's drain stripes
     - metal3 band, port to the pocket's via2 field (1.3 sq)
     - 0.060
   * -
     - via2 field, 72 cuts
     - 0.047
   * -
     - via1 on the two drain stripes, 16 cuts
     - 0.281
   * -
     - metal1 stripes, lower half fed along the stripe
     - 0.120
   * -
     - total (budget 10)
     - 0.51
   * - Rectifier source to the hold capacitor's top plate
     - metal1 stripes, upper half fed along the stripe (three stripes)
     - 0.080
   * -
     - via1 on the three source stripes, 24 cuts
     - 0.188
   * -
     - metal2 source plate, 5 um wide, 6.4 um (A) and 8.8 um (B) to the track
     - 0.160, 0.220
   * -
     - via2 onto the HOLD track, 36 cuts
     - 0.095
   * -
     - metal3 HOLD track, 17.7 um of 1.6 um
     - 0.521
   * -
     - via3 onto the metal4 strap, 21 cuts
     - 0.162
   * -
     - metal4 strap, 3 um wide, 2.7 um (A) and 5.1 um (B)
     - 0.042, 0.080
   * -
     - total (budget 2)
     - 1.25, 1.35
   * - HOLD track to a bleed sink's drain stripes
     - two stubs, each 3 via2 cuts, metal2 of 0.28 um (7.1 um for A, 4.7 um for B) and 11 via1 cuts
     - 2.36, 1.83
   * - Bleed sink's source stripes to the VSS rail
     - per stripe: 11 via1 cuts (0.409), 3.8 um of 2 um metal2 (0.237), 5 to 6 via2 cuts into the rail through the p-tap strap (0.620)
     - 1.27 per stripe
   * -
     - total, three stripes for A and two for B (budget 5)
     - 0.42, 0.63
   * -
     - VSS rail to the port (the rail is merged with the output capacitors' bottom plates)
     - under 0.05

The drain side of a bleed sink has no budget, because the sink is a current
source there. The source paths of the two sinks differ by 0.21 ohm, 1.7 uV at
8 uA, so their currents differ by under 0.01% from it. The B source path is
0.10 ohm longer than A's, because its plate and strap cross the HOLD_A track,
which changes the in-phase part of the hold node's impedance by 0.15%. The
bleed sinks mirror Mbd in bias_mirror, so the VSS drop between the two blocks
enters both sinks alike and is set by the level above.

13.5 Bench
----------

``benches/det_conv.sp`` drives the pair alone. IBLEED and VBD come from the
bias_mirror schematic with DET_EN high and the 50 uA reference fixture. Each
gate is fed from VBD through the divider's bias resistor (res_high_po 0.35 x
15.4 um, 15 kohm) and driven through the divider's series capacitor Ca (MIM
8.6 um square, 148 fF) from a source with the tap amplifier's output
resistance at tt (774 ohm, section 10.2). The divider's shunt capacitor and
its compensating branch are left out. In the through state the shunt switch
is open, so Cb adds only its series combination with the switch's drain. The
two tones are equal and in antiphase, as on OUTP and OUTN. Each output
carries a 3 pF MIM for the comparator's input (section 9.5), which draws no
DC current and sets only the settling.

The source amplitude (216 mV) puts 135 mV on each gate at tt on the extracted
cell. That is the gate amplitude of the det bench at its 0 dB pair at tt
(135.3 mV on GATE_B with the divider in its through state, 112.8 mV on the
attenuated GATE_A), taken from a scratch copy of the det bench that probes
the gates, run through a scratch copy of ``signoff/orgbal.toml`` at tt with
no mismatch. The source is fixed, so the gate amplitude follows the corner
and the view.

The bench prints the conversion (conv_mv, the rise of each output over its
idle value, and the lesser of the two), the pair difference (diff_mv, OUTA
minus OUTB), the idle output (idle_mv, the higher of the two) and the gate
amplitudes. The outputs approach their final value with a time constant near
65 ns at tt, so the run lasts 400 ns and reads the last 10 ns. drift_pct, the
change over the last 40 ns, is at most 0.34% of the conversion (ss_cold),
which leaves the outputs within about 0.4% of their final value. One run
takes 10.7 s of CPU in ngspice on the extracted cell and 7.5 s on the
schematic, and 12.7 s through ``signoff sim`` with the extraction.

13.6 Extracted against schematic
--------------------------------

The table gives the bench at the four corners. The extracted figures are from
``signoff sim signoff/orgbal_selftest.toml det_conv --corner C`` at each
corner, and the schematic figures from ``signoff sim
signoff/orgbal_selftest.toml det_conv --schematic --corner
tt,ss_hot,ss_cold,ff_cold -j 2``. Neither has mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Conversion, lesser (mV)
     - extracted
     - 61.10
     - 53.17
     - 69.26
     - 61.95
   * -
     - schematic
     - 64.30
     - 56.07
     - 72.66
     - 65.27
   * - Pair difference OUTA - OUTB (mV)
     - extracted
     - +0.002
     - +0.023
     - -0.002
     - -0.003
   * -
     - schematic
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Idle output (mV)
     - extracted
     - 218.82
     - 187.72
     - 223.70
     - 189.84
   * -
     - schematic
     - 218.82
     - 188.22
     - 224.21
     - 189.34
   * - Gate amplitude (mV)
     - extracted
     - 135.0
     - 130.2
     - 139.6
     - 130.4
   * -
     - schematic
     - 139.8
     - 134.8
     - 144.5
     - 135.2

The extracted cell converts 4.7 to 5.2% less than the schematic, and nearly
all of it is the gate wiring, which lowers the gate amplitude by 3.4% (the
conversion grows faster than the amplitude). The schematic of the pair has
no wiring at all, while ``spice/peak_det.spice`` counted 2 fF on each gate
(CwIn), so against the detector that the det bench simulates today the drawn
pair gives about 1.8% less gate amplitude and about 3% less conversion
(estimated from the 0.75% per fF above). The idle outputs agree within
0.5 mV, probably because the extraction writes each finger as a device of
its own, as section 12.5.2 found for bias_mirror. That was not checked here.
With the tones on, the comparator input common mode in this bench is at most
293 mV (ss_cold, extracted), under the 0.37 V limit,
and the idle HOLD lies between 0.19 and 0.22 V, where the bleed sink stays
above 0.15 V.

The rows below are on the det_conv bench in ``signoff/orgbal_selftest.toml``.
Both hold at every corner on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Limit
     - Reason
   * - detector_conversion
     - at least 47 mV
     - The det bench's deciding voltage per dB scales with the conversion.
       It is 5.96 mV/dB at ss_hot with the schematic detector, whose
       conversion in this bench is 56.1 mV, so 47 mV is where it would reach
       its 5 mV/dB target. The least corner is ss_hot (53.17 mV).
   * - detector_pair_difference
     - within 0.1 mV
     - A systematic difference adds to the mean offset of the self-test.
       0.1 mV is 7% of the 1.5 mV offset sigma budget and under 2% of the
       6 mV row. The largest is +0.023 mV (ss_hot).

13.7 Verification
-----------------

``signoff run signoff/orgbal_selftest.toml --only drc,lvs,pex`` passes the
cell: no DRC violation in KLayout or Magic, LVS matched (10 devices and
7 ports after the parallel fingers are merged and the shorted dummies
dropped), and 423.6 fF of wiring. The extraction holds 28 devices: twelve
rectifier fingers (four of them dummies), ten bleed fingers (two dummies),
four MIM capacitors and two resistors.

``tests/faults/det_input_on_hold.patch``, written by
``tests/faults/make_det_input_on_hold.sh``, starts each rectifier's gate strap
at the end dummy instead of the first live finger, an off-by-one in the
finger index. The dummy's gate is tied to the source, so each input lands on
its own hold node. Planted with ``build = "make layout"``, LVS catches it
(7 nets in the layout against 9, ``signoff run signoff/orgbal_selftest.toml
--only faults``).

13.8 Failures
-------------

Each failure met while the pair was drawn and benched is listed with its
cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Magic reported 11 problems when it wrote the GDS, and via1 cuts were
       missing on the p-taps
     - The p-taps were 0.5 um tall, which left 0.2 um for via1, under one
       cut
     - p-taps 0.6 um tall
   * - met3.3c, met3.3d (Magic) and m3.3cd (KLayout) at the VSS rail
     - The IBLEED track was 0.3 um from the rail, which is wider than 3 um
       and needs 0.4 um
     - 0.6 um
   * - Gate amplitude 7% under the schematic's with the A B B A pockets
     - 8.0 fF of wiring on each gate, 2.6 fF of it between the antiphase
       gates (section 13.1)
     - Each rectifier whole in one pocket, a single gate stub; 4.4 fF and
       3.4%
   * - Bleed sink source path about 5.6 ohm per stripe in the first cut
       (computed)
     - Each source stub, 0.28 um wide, reached the rail through one via2
       cut (3.41 ohm)
     - Stubs 2 um wide on a metal2 strap along the p-tap with 207 via2 cuts
   * - HOLD_B carried 12.7 fF to IBLEED and HOLD_A 4.4 fF (extracted)
     - The IBLEED track ran next to the HOLD_B track over the bleed row
     - IBLEED strapped under the row and the row moved 2 um down; 2.4 fF
       remain from the HOLD_B track's edge over the row's gate contacts
   * - First bench run read a settling window as 0
     - A measure was named like a circuit node (outa)
     - Measures renamed (lasta, lastb)
   * - Outputs still moving 2% per 40 ns at 300 ns
     - A fully inverted comparator input device (5 pF) on each output
     - 3 pF MIM for the comparator's input between firings, 400 ns run

13.9 Open points
----------------

- About 15 fF of the p-well to deep n-well junction on each HOLD is not
  extracted (section 13.2).
- The drawn gate wiring (4.4 fF against the 2 fF of the schematic detector)
  should lower the det bench's deciding voltages by about 3% once the levels
  above use the pair. At ss_hot that is about 5.8 mV/dB against the 5 mV/dB
  target. It was not run.
- The cell's width is set by the bleed row (83 um). Two rows of four fingers
  in cross-coupled order would narrow it to about the output capacitors'
  68 um, at the cost of a second row.
- VBD's replica diode in bias_mirror uses 10 um fingers, where the rectifiers
  use 6 um fingers, which the kit models in another bin, so the idle HOLD
  follows the drop across Roff only as far as the two bins agree. It lies
  between 188 and 224 mV over the corners here.
