.. ==============================================================================
.. draft_balun_core.rst  balun_core for the tap amplifier load
.. ==============================================================================

=====================================
balun_core for the tap amplifier load
=====================================

In the tap amplifier revision each balun output drives a tap amplifier
instead of a divider and a gate-driven rectifier. The load per output falls
from 152 fF to the amplifier's input, a MIM coupling capacitor in series with
an nfet gate of 40 to 65 fF in both modes. balun_core was re-tuned for that
load and redrawn. Until the tap amplifier's subcircuit is joined, the core
bench (``benches/core.sp``) loads each output with the mixer quad and a plain
55 fF capacitor that stands for the amplifier's input.

Every figure below is from the extracted balun_core and bias_mirror
(capacitance only) with the quad and the 55 fF stand-in on each output,
unless a paragraph says otherwise. The corner figures come from
``signoff sim CONFIG core wide noise --corner C -j 2``, where CONFIG is a
configuration outside the project that holds the core bench, a copy of it
swept from 2.2 to 3.9 GHz (wide) with the upper band measured from the same
``ac.txt``, a noise bench built from the core bench, and the crossings of the
crossings record as extra corners. Figures called hand-run come from plain
ngspice decks built from the same extracted netlists and kit headers, with
``ngbehavior=hsa``. They reproduce the ``signoff sim`` figures to the last
printed digit and are not kept.

1 Sizes
=======

The table gives what changed in balun_core. M1, M1C, the M1 replica, RP, CP,
RF, CG1, R1, R2 and Rb keep their sizes.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Size
     - Reason
   * - M2, M2C
     - 52 x 5 um, L = 0.15 um each, gates contacted at both ends
     - The fingers keep the width of the M2 replica in bias_mirror, because
       the kit bins its models by finger width (section 2). Contacting both
       ends cuts M2's gate resistance from 17.7 to 5.5 ohm at tt
   * - Cc
     - MIM 48 um square (4.6 pF)
     - Raises k from about 0.90 to 0.92, which centres the gain balance over
       the corners once the light tap load lets OUTP rise more than OUTN
       (section 3)
   * - Cbal
     - MIM 10.4 um square (0.22 pF)
     - Centres the phase error over the corners and between the extracted
       core with and without its estimated gate resistance (section 4)

2 Gate contacts and finger width
================================

Below L = 0.26 um the kit's generator contacts each finger at one end, so
a third of the finger's poly is in series with its gate. Narrower fingers at
the same total width were weighed first, against the model bins.

2.1 Model bins
--------------

The kit's nfet_01v8 models are binned at L = 0.15 um by finger width (1 to
3 um, 3 to 5 um and 5 to 7 um), and within the 3 to 5 um bin the fast corner
at -40 C depends strongly on the width. M2's current is set by a two-finger
replica of 5 um fingers in bias_mirror. A hand-run deck mirrored 325 uA from
that replica into one finger of each width at 1.0 V of drain voltage and
read the current and gm. The table gives them relative to a 5 um finger.

.. list-table::
   :header-rows: 1

   * - Finger width
     - tt
     - ss, 85 C
     - ss, -40 C
     - ff, -40 C
     - ff, 85 C
   * - 4.48 um, gm
     - 0.99
     - 0.99
     - 0.98
     - 1.06
     - 1.04
   * - 4 um, gm
     - 0.98
     - 0.97
     - 0.97
     - 0.84
     - 1.04
   * - 2.5 um, current
     - 0.91
     - 0.97
     - 0.89
     - 0.53
     - 0.80
   * - 2.5 um, gm
     - 0.91
     - 0.90
     - 0.91
     - 0.62
     - 0.90

With a replica of the same narrow finger the current tracks again, but the
narrow bin gives less gm at the same current density than the 5 um finger
(gm/Id 4% lower at tt, 9% at ss, 85 C and 8% at ff, -40 C for 2.5 um), while
M1 stays on 5 um fingers. The balance then moves with the corner.

2.2 Attempts with narrow fingers
--------------------------------

Each attempt recut the extracted 5 um fingers of the named devices into two
fingers of 2.5 um with their junctions scaled, in hand-run decks with the
55 fF stand-in and the drawn revision's Cbal (0.35 pF) and Cc (3.6 pF). The
table gives the signed worst imbalance over 2.3 to 2.7 GHz. The phase is left
out because that Cbal is not tuned for the load.

.. list-table::
   :header-rows: 1

   * - Devices at 2.5 um
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff, 85 C, 1.62 V, low
     - Gain at ss_hot
   * - None (5 um fingers)
     - +0.65
     - +0.53
     - +0.93
     - +0.63
     - +0.84
     - 14.48 dB
   * - M2 and M2C
     - +1.47
     - +1.80
     - +2.19
     - +3.90
     - +0.53
     - 13.88 dB
   * - M2, M2C and the M2 replica in bias_mirror
     - +1.14
     - +1.64
     - +1.67
     - +1.71
     - -0.28
     - 13.95 dB
   * - Every nfet of the balun and the M2 replica
     - +0.74
     - +0.72
     - +1.10
     - +0.41
     - +0.51
     - 13.46 dB

Narrowing M2 alone spreads the imbalance by 3.4 dB over the corners and takes
about half of M2's current at ff_cold. Recutting the replica as well still
spreads it by 2 dB, because M1 and M2 then sit in different bins. Recutting
every device holds the spread to 0.7 dB but costs 1 dB of gain at ss_hot,
where the narrow bin has the least gm/Id. Narrow fingers were therefore not drawn.

2.3 Both ends contacted
-----------------------

The generator takes ``min_allc`` from its parameters, and with it at zero
every finger gets a poly pad at both ends. The pads of neighbouring fingers
are 0.15 um apart, below the 0.21 um poly spacing, so ``mos_row_both_ends``
in ``layout/draw.tcl`` merges each row of pads into one poly bar and one local
interconnect bar. The bars would take end dummies onto the gate, so the M2
and M2C rows end in live fingers. Each metal1 strap carries a metal2 strap on
a row of 77 via1 cuts, and the metal2 strap runs into the gate column, so no
single via1 sits in the gate path. The table compares the candidates at tt
(typical kit figures, 27 C) from ``orgbal.gateres``. Row length includes
dummies where the row has them.

.. list-table::
   :header-rows: 1

   * - M2 row
     - Fingers
     - Straps, via and column
     - Total at tt
     - Total at ss_hot
     - Row length
     - Model bin as the replica
   * - 52 x 5 um, one end (drawn revision)
     - 13.9 ohm
     - 3.8 ohm
     - 17.7 ohm
     - 14.5 ohm
     - 25.9 um
     - yes
   * - 65 x 4 um, one end
     - 9.5 ohm
     - 3.9 ohm
     - 13.5 ohm
     - 10.9 ohm
     - 32.2 um
     - no
   * - 104 x 2.5 um, one end
     - 4.4 ohm
     - 4.5 ohm
     - 8.9 ohm
     - 7.2 ohm
     - 50.9 um
     - no
   * - 52 x 5 um, both ends (drawn)
     - 4.4 ohm
     - 1.1 ohm
     - 5.5 ohm
     - 4.5 ohm
     - 25.0 um
     - yes
   * - 104 x 2.5 um, both ends
     - 1.6 ohm
     - 1.7 ohm
     - 3.2 ohm
     - 2.8 ohm
     - 49.9 um
     - no

Both ends at 5 um give the finger share of one-end fingers of half the
width, keep the bin of the replica and the drawn source path (section 7),
and keep the row length, so the area grows only by Cc. Narrower fingers
would double the row length.

3 Gain balance
==============

With 55 fF of tap and the drawn revision's Cc, the imbalance sat between
+0.13 dB (tt) and +0.35 dB (ff_cold) at the four corners and at +0.48 dB at
ff, 85 C, 1.62 V with passives low, flat over the band, so the gains
themselves were out of balance. The lighter load lets OUTP rise more than
OUTN, because OUTP's pole sits on R1. Hand-run decks with Cc at 42.4, 44,
45.5, 47 and 49 um moved the imbalance by about -0.04 dB per um of side at
every corner, with the noise figure 0.05 dB lower and S11 at ff_cold 0.1 dB
higher at 49 um. Cc of 48 um centres the four corners.

4 Cbal
======

Cbal was swept from 9.75 to 10.75 um in steps of 0.25 um at the four corners
and at ff, 85 C, 1.62 V with passives low, each on the extracted core and on
the same core with its estimated gate resistances in series with the gates
(section 6). The kit's models carry no gate resistance, and the estimate
moves the phase error by -1.2 to -2.0 degrees. M1's 59 ohm lowers it by about
3 degrees, and M2's 5.5 ohm raises it by about 2 degrees. 10.4 um centres the
phase between the two views, with every phase within 2.3 degrees over 2.3 to
2.7 GHz and within 3.2 degrees over 3.3 to 3.8 GHz in both. The drawn
revision with this load gives +7.6 degrees at tt.

The orgbal architecture (section 2) expects about 0.16 pF. A sweep on the
drawn revision's extraction centred near 9 to 9.25 um (0.17 to 0.18 pF), and
the redraw moved it to 10.4 um. The M2 and M2C rows lost their end dummies,
and the extraction had put the whole junction area of D2 onto the dummy of
M2C on top of the fingers' own shares (179 um2 of D2 junction against 87 um2
drawn). The lighter D2 node lags less, and Cbal makes up the difference.

5 Figures
=========

5.1 Corners
-----------

The table gives the rows of the core at the four corners. The least gain,
the signed worst imbalance and phase error and the greatest S11 are taken
over 2.3 to 2.7 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Target
     - Limit
   * - Gain (dB)
     - 16.41
     - 14.79
     - 17.05
     - 17.75
     - 14.0 at ss_hot
     - 12
   * - Imbalance (dB)
     - -0.05
     - -0.08
     - +0.09
     - +0.12
     - +-0.3
     - +-1.5
   * - Phase error (deg)
     - +0.60
     - -1.08
     - +1.78
     - -0.26
     - +-5
     - +-10
   * - S11 (dB)
     - -15.1
     - -15.7
     - -15.0
     - -11.4
     - -10
     - -7
   * - Noise figure at 2.5 GHz (dB)
     - 3.41
     - 4.31
     - 2.82
     - 2.84
     -
     - 6
   * - Noise figure with the gate resistance estimate (dB)
     - 3.71
     - 4.54
     - 3.14
     - 3.11
     - 5.0 at ss_hot
     - 6
   * - Phase error with the gate resistance estimate (deg)
     - -0.95
     - -2.30
     - -0.21
     - -1.51
     - +-5
     - +-10

The noise figures with the gate resistance estimate are hand-run (section 6).
The whole circuit draws 10.99 mA at tt (``signoff sim signoff/orgbal.toml idd
--corner tt``), against 12 mA aimed at and the 13 mA limit.

The table gives the same core over 3.3 to 3.8 GHz, for information. The
noise figure is taken at 3.5 GHz in hand-run decks.

.. list-table::
   :header-rows: 1

   * - Figure, 3.3 to 3.8 GHz
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain (dB)
     - 15.64
     - 14.10
     - 16.14
     - 17.22
   * - Imbalance (dB)
     - -0.07
     - -0.18
     - +0.14
     - +0.08
   * - Phase error (deg)
     - +0.77
     - -1.32
     - +2.06
     - -0.28
   * - S11 (dB)
     - -11.2
     - -11.1
     - -11.1
     - -9.7
   * - Noise figure at 3.5 GHz, with the gate resistance estimate (dB)
     - 3.96
     - 4.87
     - 3.40
     - 3.14

5.2 Crossings
-------------

The table gives the crossings of the crossings record, named as there, from
the same command with each crossing as a corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Imbalance (dB)
     - Phase (deg)
     - S11 (dB)
     - NF (dB)
     - Gain, 3.3 to 3.8 GHz (dB)
     - Imbalance, 3.3 to 3.8 GHz (dB)
     - Phase, 3.3 to 3.8 GHz (deg)
     - S11, 3.3 to 3.8 GHz (dB)
   * - ff_hot_lv_low
     - 13.84
     - +0.26
     - +0.04
     - -15.3
     - 4.23
     - 13.18
     - +0.21
     - +0.18
     - -10.9
   * - ff_hot_lv_high
     - 15.55
     - +0.42
     - +2.84
     - -14.9
     - 3.88
     - 14.52
     - +0.50
     - +3.40
     - -10.6
   * - ss_hot_high
     - 16.64
     - +0.03
     - +1.91
     - -15.4
     - 3.98
     - 15.56
     - +0.09
     - +2.13
     - -10.9
   * - ss_cold_hv_high
     - 17.97
     - +0.03
     - +1.60
     - -14.0
     - 2.72
     - 17.07
     - +0.08
     - +1.86
     - -10.9
   * - ff_hot_hv_high
     - 17.18
     - +0.38
     - +2.76
     - -14.7
     - 3.53
     - 16.14
     - +0.47
     - +3.24
     - -10.8
   * - sf_typical
     - 16.63
     - -0.04
     - +1.28
     - -15.3
     - 3.37
     - 15.91
     - -0.03
     - +1.64
     - -11.4
   * - fs_typical
     - 16.18
     - -0.07
     - -0.03
     - -15.0
     - 3.45
     - 15.36
     - -0.12
     - -0.03
     - -11.0

The least gain is 13.84 dB at ff_hot_lv_low (13.5 dB aimed at), and 13.18 dB
over the upper band there. The worst imbalance is +0.42 dB at ff_hot_lv_high,
+0.50 dB over the upper band, where fast devices at 85 C with high passives
raise OUTP most.

5.3 Tap load
------------

The tap amplifier's input may land anywhere between 40 and 65 fF, so the
stand-in was swept with ``signoff sim CONFIG wide --corner tt,ss_hot --at
ctap=40f,50f,55f,60f,65f``. The table gives the change per fF of tap load on
each output, from the 40 and 65 fF runs at 2.5 and 3.5 GHz.

.. list-table::
   :header-rows: 1

   * - Per fF of tap load
     - tt, 2.5 GHz
     - ss_hot, 2.5 GHz
     - tt, 3.5 GHz
     - ss_hot, 3.5 GHz
   * - Imbalance (dB)
     - -0.0055
     - -0.0049
     - -0.0093
     - -0.0085
   * - Phase error (deg)
     - -0.086
     - -0.081
     - -0.106
     - -0.100
   * - Gain (dB)
     - -0.0055
     - -0.0049
     - -0.0094
     - -0.0085

At 40 fF the phase error reads +1.87 degrees at tt and +0.21 at ss_hot
(2.5 GHz), and at 65 fF -0.28 and -1.82 degrees. The Cbal sweep gives about
+0.045 degrees per fF of Cbal near 10.4 um, where one um of side is 42 fF, so
Cbal is trimmed by about 2 fF (0.05 um of side) for each fF of tap load away
from 55 fF, in the same direction. The imbalance moves by 0.14 dB over the
whole 40 to 65 fF range and needs no trim.

6 Gate resistance
=================

``python3 -m orgbal.gateres CORNER TEMP`` gives the lumped gate resistance of
each row. For the rows of ``mos_row_both_ends`` each finger is contacted at
both ends (a twelfth of its poly in series, half of its neck, licon and mcon),
both straps feed every finger, and each strap is metal1 with metal2 on top.
The table gives the shares at tt (typical figures, 27 C).

======  ===========  ============  ==========  ========  ===========  ===========
Device  Contacts     Fingers       Straps      Via1      Column       Total
======  ===========  ============  ==========  ========  ===========  ===========
M1      one end      55.8 ohm      0.5 ohm     2.3 ohm   0.2 ohm      58.7 ohm
M1C     one end      55.8 ohm      0.5 ohm     2.3 ohm   0.7 ohm      59.2 ohm
M2      both ends    4.4 ohm       0.7 ohm     0.0 ohm   0.4 ohm      5.5 ohm
M2C     both ends    4.4 ohm       0.7 ohm     0.0 ohm   0.6 ohm      5.8 ohm
======  ===========  ============  ==========  ========  ===========  ===========

At ss_hot (low figures, 85 C) the totals are 47.9, 48.4, 4.5 and 4.8 ohm, and
with the high figures at 85 C 79.6, 80.2, 7.5 and 7.8 ohm.

Each resistor was put in series with its gate in hand-run copies of the noise
deck on the extracted core, with every finger moved to the new gate node. A
copy with 1 mohm resistors gives back 3.41 dB at tt and 4.31 dB at ss_hot.
The table gives the rise of the noise figure at 2.5 GHz with each resistor
alone and with all four.

========  ======  =====  =====  =====  =====  ==============
Corner    M1      M1C    M2     M2C    All    NF with Rg
========  ======  =====  =====  =====  =====  ==============
tt        0.005   0.001  0.293  0.006  0.307  3.71 dB
ss_hot    0.008   0.004  0.215  0.004  0.232  4.54 dB
========  ======  =====  =====  =====  =====  ==============

With the kit's high figures at 85 C the noise figure at ss_hot is 4.69 dB,
against 5.58 dB for the drawn revision. M2's gate resistance now adds 0.29 dB
at tt, against 0.87 dB before. The same copies move the phase error by
+1.9 degrees for M2 alone and -3.2 degrees for M1 alone at tt, and lower S11
by 0.4 to 1.6 dB, because M1's gate resistance adds to its input resistance.

7 Drawn resistance
==================

The rows of M1 and M2 keep their stripes, plates and bands, so the source
paths are those of the drawn revision. The cut counts were taken again from
``build/layout/balun_core.gds``. The M2 source plate carries 372 via2 cuts
(390 with the end dummies) and 27 stripes of 8 via1 cuts. The figures use the
kit's Magic extraction values (metal1 and metal2 0.125 ohm/sq, metal3 and
metal4 0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm per cut).

.. list-table::
   :header-rows: 1

   * - Path
     - Part
     - Resistance (ohm)
   * - M2 source to the VSS port
     - metal1 stripes above the vias (26.5 stripes in parallel)
     - 0.003
   * -
     - via1, 8 per stripe
     - 0.021
   * -
     - via2 field, 372 cuts
     - 0.009
   * -
     - metal3 band to the bus beside via3 and metal4
     - 0.006
   * -
     - total (limit 0.1)
     - 0.039
   * - M1 source to the RFIN port
     - metal1 stripes above the vias (6.8 stripes)
     - 0.011
   * -
     - via1, 8 per stripe
     - 0.083
   * -
     - via2 field, 108 cuts
     - 0.032
   * -
     - metal3 band to the port (0.70 sq)
     - 0.033
   * -
     - total (limit 0.2)
     - 0.160
   * - R1 straps, VDD port to OUTP
     - joins, lanes, OUTP drop and VDD lane
     - 3.0 (1.8% of 170 ohm)
   * - R2 straps, VDD port to OUTN
     - VDD lane, one join and the OUTN drop
     - 0.9 (1.6% of 57 ohm)

The resistor row moved 0.83 um down with the smaller Cbal, which shortens
both output drops by that much (0.03 ohm each).

8 Layout
========

``layout/balun_core.tcl`` draws M2 and M2C with ``mos_row_both_ends``, a new
helper of ``layout/draw.tcl``, and the other rows as before. Cc (48 um) and
Cbal (10.4 um) keep their places, and the block is 11516 um2 (10640 um2
before), from ``signoff run signoff/orgbal_core.toml``. That run ends
``SIGNOFF PASS``, with DRC clean in KLayout and Magic, LVS matched, core_gain
14.79 dB at ss_hot, the least of the four corners, and the layout
fault caught by LVS. ``signoff run`` took 16 s on 8 cores (26 s of CPU).

Both fault patches were written again by their scripts. The replica fault
still leaves the replica's source off RFIN. With the R1 fault applied to a
copy, the core bench reads +3.83, +4.17, +3.91 and +4.04 dB of imbalance at
tt, ss_hot, ss_cold and ff_cold, and the whole circuit's ac bench, which
still carries the 152 fF self-test taps, reads +2.02, +2.59, +1.75 and
+2.74 dB (``signoff sim signoff/orgbal.toml ac --corner C --samples 0`` in
the copy).

9 Failures
==========

Each failure met in this revision is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Narrow M2 fingers move the imbalance by up to 3.4 dB over the corners
     - The kit bins its models by finger width, and M2's replica and M1 use
       5 um fingers (section 2.2)
     - Fingers kept at 5 um and contacted at both ends
   * - poly.2, li.3 and met1.6 errors with both contacts from the generator
     - Pads of neighbouring fingers 0.15 um apart, and small metal1 pads
     - Pads merged into poly and local interconnect bars, metal1 straps over
       them
   * - LVS found 7 nfet_01v8 in the layout and 5 in the schematic
     - The pad bars took the end dummies onto G2 and VDD, and a dummy with
       its gate on another net is not dropped as shorted
     - M2 and M2C rows end in live fingers
   * - Imbalance +0.35 dB at ff_cold after the Cbal sweep
     - With the light load OUTP rises more than OUTN, and Cbal moves the
       phase but not the gain ratio
     - Cc from 3.6 to 4.6 pF
   * - Cbal of 0.16 pF leaves the phase error near -1.5 degrees after the
       redraw
     - The extraction no longer doubles D2's junction area
     - Cbal 0.22 pF

10 CPU time
===========

One core bench run at tt takes 1.1 to 1.6 s of user time in ngspice (the
run's own command, three times), and 4.1 s through ``signoff sim
signoff/orgbal_core.toml core --corner tt``, extraction included.

11 Open points
==============

- The retune holds for the tap amplifier's input. The whole circuit still
  carries the 152 fF self-test taps, and with the new core its ac bench reads
  -0.44 to -0.94 dB of imbalance and -6.2 to -7.3 degrees of phase at the four
  corners, and imbalance_mismatch reaches -1.44 dB in sample 8 of 30 at tt
  (``signoff sim signoff/orgbal.toml ac --corner tt``). The new core must be
  joined with the tap amplifier, not before it.
- Cbal is to be trimmed by about 2 fF per fF of the tap amplifier's input
  away from 55 fF (section 5.3) once its subcircuit replaces the stand-in.
- S11 over 3.3 to 3.8 GHz is -9.7 dB at ff_cold, against the -10 dB that the
  upper band aims at.
- The imbalance at ff_hot_lv_high is +0.42 dB (+0.50 dB over the upper band),
  outside the +-0.3 dB centring aimed at over the corners.
- The extraction still puts the whole junction area of D1 and RFIN onto the
  end dummies of the M1 rows (50 um2 of D1 against about 25 um2 drawn).
- Narrower M2 fingers would need a replica of the same finger in bias_mirror
  and M1 on the same finger; section 2.2 gives what that costs.
