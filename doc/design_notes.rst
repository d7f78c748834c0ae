.. ==============================================================================
.. design_notes.rst  design record of orgbal
.. ==============================================================================

===================
orgbal design notes
===================

1 Balun sizing
==============

The core was sized by ``python3 -m orgbal.sizing`` from the nfet_01v8
operating-point table that ``python3 -m orgbal.optable`` writes with ngspice at
tt. M1 runs near gm/Id = 10 with R1 on its drain, and 13 fingers of 5 um give
gm1 + gmb1 near 20 mS. R1 is three and R2 two equal res_generic_po units of
56.7 ohm, so R2 = 2/3 R1 is fixed by the units and the balance
R1/Rin = k*gm2*(R2||ro2) is met by the width of M2. Cbal was first sized for
equal output time constants and then trimmed in the ac bench (section 2).

M1 and M2 are biased by diode-connected replicas of two of their own fingers.
The M1 replica shares M1's source at RFIN, so VG1 follows the DC level of the
input pin and M1's current is set by bias_mirror alone.

2 Design failures
=================

Each failure met during design is listed with its cause and its fix.

2.1 M1 current from an assumed choke drop
-----------------------------------------

A fixed VG1, set for the 26.7 ohm series loss of the choke, was run against a
choke whose loss is in parallel with 2 ohm at DC (plain ngspice at tt, core with
ideal bias). M1's current rose from 1.97 mA to 2.59 mA and the imbalance at
2.5 GHz moved from +0.33 dB to +1.32 dB. The cause is that Q at 2.5 GHz does not
fix the DC resistance. The fix is the M1 replica at RFIN. With it, the same two
chokes give 1.97 mA and 2.00 mA, and +0.15 dB and +0.26 dB.

2.2 Bias currents of the first cut
----------------------------------

The first ac run on orgbal_afe gave -1.88 dB imbalance at tt and 19 of 30
mismatch samples outside 1.5 dB. The gate bias section fed 50 uA to VG1 and
100 uA to VG2, half of what the replicas need, and one-finger replicas (0.75 um2)
gave 0.5 dB sigma. The replicas were made two fingers each, fed 200 uA and
300 uA from single wide pfets. The M2 feed was later lowered to 280 uA
(section 2.6).

2.3 Noise of the port resistor
------------------------------

The port resistor was first held at 290 K by an instance temperature of
16.85 C. In ngspice-45 such a resistor makes noise at 317 K at every circuit
temperature, which reads 0.39 dB high on a noiseless load. The port resistor is
now noiseless, and the measurement adds the source's noise at 290 K:
NF = 10*log10(1 + inoise^2/(4*k*290*Rport)).

2.4 Models read without HSPICE compatibility
--------------------------------------------

Hand-run decks without ``set ngbehavior=hsa`` gave gm1 6% low and 0.5 dB less
gain than the same netlist under signoff. The operating-point table and the
hand check now write a ``.spiceinit`` with that setting.

2.5 Fourier integral on non-uniform steps
-----------------------------------------

The trapezoidal rule on a non-uniform grid does not integrate a constant to
zero over whole periods, so the DC level of the outputs leaked into the
fundamental (up to 1.7 dB with steps of a tenth of a period). The window mean is
subtracted before the integral.

2.6 Tap loading by the attenuator
---------------------------------

With Cb switched in, the divider's input capacitance rises by about 80 fF. Behind
the 170 ohm OUTP source this took 0.8 dB more from A than the divider's own
-1.5 dB, and 0.3 dB more from B behind about 100 ohm, so the PASS window ran
from about -1.8 dB to +2.3 dB. On the det bench at tt the HIGH pair left 1.6 mV
at Decide 1 and the LOW pair 2.4 mV at Decide 2, and 2 of 8 HIGH and 1 of 8 LOW
mismatch samples failed. cap_div now switches a matching 80 fF (Ccomp) onto its
input in the through state, so each tap sees one load in both states. The det
bench at tt then reads -3.5 and +3.5 mV at 0 dB, +4.8 mV at Decide 1 for the
HIGH pair and -2.7 mV at Decide 2 for the LOW pair, and every mismatch sample
returns its code. The added load costs 0.7 dB of gain at tt, and Cbal was
raised from 61 fF to 96 fF to hold the phase.

With the added load and 300 uA into the M2 replica, the worst imbalance sat at
-0.87 dB at ss_hot against +0.82 dB at ff_cold, and the mismatch samples at tt
ran from -0.70 to -0.03 dB (``signoff sim signoff/orgbal.toml ac`` at each
corner, schematic). The M2 feed was lowered to 280 uA to centre it: the
sign-off run gives -0.66 dB at ss_hot, +0.82 dB at ff_cold and -0.58 to
+0.16 dB under mismatch, for 0.11 dB less gain at ss_hot (13.04 dB).

2.7 Comparator latch offset
---------------------------

The offset bench gave 1.39 mV sigma for the comparator alone, twice what its
150 um2 input pair explains. The latch devices were minimum length (0.3 to
0.6 um2). They are now twice as wide at L = 0.25 um, which brought the
comparator to 1.22 mV sigma and the total to 4.8 mV at 3 sigma (3.98 mV in
the sign-off run after the divider change of section 2.6). The rest is
taken to come from the input pair's current-factor mismatch at its large
overdrive (input common mode near 0.44 V), which a later revision can lower.

2.8 Transient stall with the co-simulated sequencer
---------------------------------------------------

The system and det benches stopped with "timestep too small" at a clock edge
(481 ns or 962 ns), with the trapezoidal rule. Series resistors on the sources,
xtrtol = 7, a 1 ns d_cosim delay and a smaller maximum step did not help.
Gear integration (``option method=gear`` before the tran) ran every corner.

With gear, samples 20010 and 20011 of ``signoff sim signoff/orgbal.toml system
--corner ss_hot --samples 16 --seed 2`` still stopped at 962.5 ns, the third
rising clock edge after done, with "trouble with node vten#branch" and a last
step of 2.5e-23 s. The last accepted point lay 2.5e-20 s before the clock
breakpoint. After done the circuit is quiet and every step is the 20 ps
maximum. The steps that follow a breakpoint (2, 4, 8 and 16 ps) add up to
30 ps, and the 6.15 ns flat of the clock is 30 ps plus 306 steps of 20 ps, so
the grid meets the next edge exactly but for rounding. The rounding left the
point short by more than the least breakpoint spacing of an XSPICE build (ten
times delmin, 2e-21 s), and ngspice stepped 2.5e-20 s onto the edge. On that
sliver the capacitor conductances reach 1e8 S, the iteration no longer met the
1 pA tolerance on the current of VTEN (which feeds a gate through 1 kohm), and
the cuts by eight ran below delmin. The named node is therefore a symptom.
Whether the grid stays exact up to an edge depends on whether the truncation
error cuts any step after done, which the mismatch draw decides. In sample
20009 an earlier cut left the last point 0.14 ps before the edge, and that run
completed.

Both benches now take a maximum step of 19 ps, which divides neither the
100 ps edges nor the 6.15 ns flats, so the last step before an edge is a few
picoseconds long. A smaller step that still divides the clock intervals
(10 ps, for example) keeps the coincidence, which may be why the smaller
maximum step tried first did not help. Gear is kept. An ``option minbreak``
of 1 fs before the tran left the stall as it was (sample 1 of ``signoff sim
signoff/orgbal.toml system --corner ss_hot --samples 8``, run again with plain
ngspice), so the option does not mend it.

2.9 Self-test blocks
--------------------

The following failures were met while the dividers, detectors, comparator and
their bias were first built, each on the offset or det bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Rectifier response about a fifth of the expected, falling as the tone
       grew
     - The kit's p-well to deep n-well diode model on the hold node broke KCL
       at the operating point by 0.38 uA
     - Junction replaced by an estimated capacitor (CwWell)
   * - Ripple and a 40 mV jump on a 250 fF hold capacitor
     - With the body on the source, the whole gate capacitance couples about
       20% of the tone onto the hold node
     - Hold capacitor raised to 1 pF
   * - Detector settling near 400 ns after DET_EN
     - In normal mode the hold node floated to 0.88 V and had to bleed down
     - IBLEED is held at VDD in normal mode, which clamps the hold to VSS
   * - Comparator never evaluated behind the detectors (32 mV apparent
       offset)
     - Behind 20 kohm the input gates followed the tail node through the
       input pfets' gate-source capacitance
     - 2 pF output capacitor and 5 kohm in the low-pass, bleed 4 uA, detector
       W/L 80 to stay in weak inversion
   * - Comparator too slow at ss_hot (30 mV apparent offset)
     - L = 2.5 um input pair with 0.57 V common mode on 1.62 V
     - Pair w = 120 um, L = 1.25 um, tail doubled, common mode lowered
   * - VBD turn-on near 150 ns
     - 20 uA diode against 37.5 kohm gate bias resistors
     - 40 uA diode, 15 kohm, MIM decoupling on VBD
   * - Tap load over budget with 50 um2 detectors (about 170 fF each)
     - Gate capacitance of the larger device through Ca
     - 20 um2 detector devices, at the cost of offset margin
   * - Elaboration-time message rejected by Icarus
     - Icarus supports only a single string argument in an elaboration task
     - A single-string message in rtl/orgbal_seq.sv

3 Settling and CPU time
=======================

The det bench prints the settling of the comparator input difference to
within 0.2 mV of its value at the first firing of each decision. The table
gives the worst of the three tone pairs at each corner, from the sign-off run,
against the time from DET_EN (or the attenuator change) to that firing.

.. list-table::
   :header-rows: 1

   * - Corner
     - After DET_EN (ns)
     - Available (ns)
     - After the attenuator change (ns)
     - Available (ns)
   * - tt
     - 290
     - 362
     - 170
     - 212
   * - ss_hot
     - 257
     - 362
     - 177
     - 212
   * - ss_cold
     - 315
     - 362
     - 185
     - 212
   * - ff_cold
     - 252
     - 362
     - 143
     - 212

The ripple at the comparator inputs is below 0.1 mV at every corner. The
change between firings (kickback and drift) is 0.32 mV at most, at ss_cold with
the +3 dB pair, just over the 0.3 mV target.

CPU time was measured with one ngspice thread per run at tt by ``signoff sim``
(user time): the det bench takes 48 s for its 1 us run and the system bench
54 s for its 1 us run, so 48 s and 54 s per simulated microsecond. The det
budget of 2 minutes and the system budget of 5 minutes hold. The whole CI run
(``.ci/run`` on a clean clone, 8 cores) took 8 minutes (481 s), of which the
specification rows took 476 s.

4 Balun revision
================

The revision spends the unused supply current on M2, cascodes both branches
and isolates the M1 replica at RF. Every figure in this section is from the
schematic with its estimated Cw. ``signoff sim signoff/orgbal.toml BENCH
--corner C --samples 0`` made the bench figures, ``python3 -m orgbal.tracking
--crossings`` the tracking tables and ``python3 -m orgbal.handcheck --corner
C`` the noise splits, unless a paragraph names another run.

4.1 Sizes
---------

M1 and M2 run at one current density (about 33 uA/um, gm/Id near 9.3 at tt),
and each has a cascode of its own size with the gate on VDD. The balance is
then R1/Rin = k*gm2*R2, because the cascodes take ro out of both gains. The
table gives the sizes of balun_core and of the balun gate bias in bias_mirror.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Size
     - Reason
   * - M1, M1C
     - 13 x 5 um, L = 0.15 um each
     - gm1 + gmb1 of 22.7 mS at 2.14 mA gives Rin near 42 ohm at tt, so S11
       stays under -11 dB at ff_cold where gm1 rises by 40%
   * - M1R
     - 2 x 5 um, 343 uA
     - Same finger and density as M1; narrower fingers lose the tracking
       (section 4.4)
   * - RP, CP, RF
     - res_high_po 2 x 3.6 um (785 ohm), MIM 22.4 um square (1 pF),
       res_high_po 1 x 15.5 um (5.4 kohm)
     - The replica node floats at RF, so the replica's own gm shunts its
       channel noise; CP returns the feed pfet's noise to VSS, and RF carries
       no DC, so M1's gate sits at the replica's level
   * - CG1
     - MIM 44.5 um square (4 pF)
     - M1's gate at RF ground
   * - R1, R2
     - 3 units and 1 unit of 56.7 ohm (8 x 9.35 um, 75 um2)
     - Gain of 3.8 on OUTP, and R2 low enough that M2 at 78 mS balances it
   * - M2, M2C
     - 52 x 5 um, L = 0.15 um each
     - gm2 of 77.6 mS at 8.25 mA balances R1/Rin with k = 0.90
   * - Cc
     - MIM 42.4 um square (3.6 pF)
     - Holds k near 0.9 against the 0.4 pF gate of M2
   * - Cbal
     - MIM 13.2 um square (0.35 pF)
     - Centres the phase error over the corners (section 4.4)
   * - Mbp0
     - pfet 2 x 10 um, L = 1 um
     - Reference diode of the balun feeds, 50 uA
   * - Mbp1, Mbp2
     - pfet 14 x 10 um and 13 x 10 um, L = 1 um
     - 350 uA into M1R and 325 uA into M2R (7 and 6.5 times), saturated at
       1.62 V with the drop across RP (0.17 V of margin at ss_cold)

The supply current in normal mode is 11.13 mA at tt (``idd``). The estimated
wiring capacitance now counts the 1800 um2 bottom plate of Cc on RFIN
(108 fF), the cascode drain buses on OUTP and OUTN (15 fF and 20 fF) and the
internal drains D1 and D2 (5 fF and 10 fF).

4.2 Cause of the imbalance spread
---------------------------------

At the first landing the imbalance at 2.5 GHz ran from -0.64 dB at ss_hot to
+0.80 dB at ff_cold and +0.63 dB at ff, 85 C, 1.98 V. The tracking table of
the first landing's netlist (the same script run on that revision) shows the
cause. The output conductance of M2 loads R2 by a share that moves with the
corner (G(OUTN)*R2 - 1 from +0.18 at ss_hot to +0.41 at ff_cold and +0.49 at
ff, 85 C), which alone moves OUTN by 1.6 dB. M1's drop across R1 is smaller
and its share moves less (+0.08 to +0.10). M1 also ran at a lower density
than M2 (gm/Id of 10.8 against 9.5 at tt), so the ratio of the two gm
moved by a further 0.3 dB between ss_hot and ff_cold. The replica ratios
I1/I1R and I2/I2R moved together (+34% and +32% at ff_cold), so the bias
tracking itself was not the cause.

The table gives both revisions at the four corners (2.5 GHz, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - G(OUTN)R2-1, first landing
     - G(OUTN)R2-1, revision
     - gm/Id M1 and M2, first landing
     - gm/Id M1 and M2, revision
     - Imbalance, first landing (dB)
     - Imbalance, revision (dB)
   * - tt
     - +0.274
     - +0.038
     - 10.8, 9.5
     - 9.2, 9.4
     - -0.23
     - -0.10
   * - ss_hot
     - +0.176
     - +0.026
     - 10.2, 9.0
     - 8.6, 8.8
     - -0.64
     - -0.04
   * - ss_cold
     - +0.247
     - +0.034
     - 12.5, 10.9
     - 10.5, 10.8
     - -0.31
     - -0.02
   * - ff_cold
     - +0.411
     - +0.068
     - 13.8, 11.8
     - 10.9, 11.2
     - +0.80
     - +0.13

The cascodes remove the ro term at its cause, and the equal density keeps
gm1/gm2 fixed. At the seven crossings the revision's imbalance at 2.5 GHz
lies between -0.12 dB and +0.25 dB (ff, 85 C, 1.62 V, passives low), against
-0.66 dB to +0.63 dB for the first landing.

4.3 Noise
---------

At ss_hot the first landing's noise factor above 1 was 2.74 (ngspice
``.noise`` with one point per summary on the noise bench's deck of that
revision): M2 1.56 (flicker 0.17), R1 0.57, R2 0.30, the M1 replica 0.19 and
M1 0.06. The revision gives 1.73 at ss_hot. The table gives the split
(``python3 -m orgbal.handcheck --corner ss_hot``).

.. list-table::
   :header-rows: 1

   * - Source
     - First landing
     - Revision
   * - M2 channel and flicker
     - 1.36 + 0.17
     - 0.81 + 0.06
   * - R1
     - 0.57
     - 0.45
   * - R2
     - 0.30
     - 0.16
   * - M1
     - 0.06
     - 0.04
   * - M1 replica, with RP and RF in the revision, and choke loss
     - 0.22
     - 0.11
   * - Everything else
     - 0.04
     - 0.10
   * - Total
     - 2.74
     - 1.73

The replica's own share fell from 0.19 to 0.02, with RP and RF adding 0.03.
The noise figure is 3.47 dB at tt and 4.35 dB at ss_hot (``noise``), so the
4.5 dB stretch is met at tt. The kit gives no gate-resistance noise, and its
flicker terms still count at 2.5 GHz.

4.4 Attempts and failures
-------------------------

The attempts below were run in order, each on the four corners with the ac
bench (and the noise bench where given). The imbalance is the signed worst
over the band.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Result
     - Cause and next step
   * - M2 48 fingers, R2 one unit, Cc 3.6 pF, Cbal 0.5 pF, M1 replica of
       2 x 2.5 um, M2 feed doubled to 550 uA
     - M2 drew 13.8 mA at tt; imbalance -1.87 dB (ss_hot) to +2.33 dB
       (ff_cold)
     - The feed was doubled on top of the doubled width, so M2 ran at twice
       the density. Feed set to 310 uA
   * - The same with a 310 uA feed
     - Imbalance -0.71 dB to +1.55 dB, gain 13.08 dB at ss_hot
     - ro2 with one R2 unit; M1 and its narrow replica drifted apart
       (I1/I1R 19 at tt, 36 at ff_cold)
   * - Cascodes on M1 and M2, narrow replica kept
     - Imbalance -0.18 dB to +1.22 dB
     - I1/I1R still rose by 76% at ff_cold against 23% for M2. Replica back
       to 2 x 5 um, the finger of M1
   * - Cascodes with the 2 x 5 um replica
     - Imbalance -0.28 dB to +0.11 dB; noise figure 5.03 dB at ss_hot, the
       replica 0.27 of the noise factor
     - The replica's share grew with its current; next step cuts it
   * - M1 widened to 20 fingers to lower the replica's share
     - Imbalance +0.84 dB to +1.71 dB
     - M1 then ran at half the density of M2, so gm1/gm2 moved over the
       corners. Reverted
   * - Replica isolated behind RP (1.2 kohm), CP and RF
     - Replica share 0.27 to 0.02; noise figure 4.43 dB at ss_hot
     - The feed pfet sat at its saturation edge (Vds 0.28 V against
       Vdsat 0.28 V at ss_cold). RP cut to 785 ohm and the pfets widened
       twice
   * - Bias currents trimmed (+8%, then 10 um pfet fingers) and Cbal
       lowered to 0.35 pF
     - Final sizes of section 4.1
     - Gain at ss_hot from 13.55 dB to 14.04 dB; phase centred

4.5 Figures at the corners
--------------------------

The table gives the rows of the balun on the schematic at the four corners.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, least over the band (ac, dB)
     - 15.42
     - 14.04
     - 15.82
     - 17.08
   * - Imbalance, signed worst (ac, dB)
     - -0.12
     - -0.06
     - -0.03
     - +0.14
   * - Phase error, signed worst (ac, deg)
     - +0.63
     - +0.17
     - +1.85
     - -0.82
   * - S11, greatest over the band (ac, dB)
     - -15.9
     - -16.8
     - -15.8
     - -11.6
   * - Noise figure at 2.5 GHz (noise, dB)
     - 3.47
     - 4.35
     - 2.88
     - 2.93
   * - Whole circuit gain at -30 dBm (main, dB)
     - 15.63
     - 14.22
     - 16.07
     - 17.22
   * - Imbalance with the parallel choke (ac_pchoke, dB)
     - +0.05
     - +0.10
     - +0.12
     - +0.42
   * - Phase with the parallel choke (ac_pchoke, deg)
     - +0.67
     - +0.21
     - +1.92
     - -0.79
   * - Least mu, 0.1 to 20 GHz (stab)
     - 1.359
     - 1.400
     - 1.359
     - 1.344

The supply current is 11.13 mA at tt (``idd``). Over 30 mismatch samples at tt
(``ac --samples 30``) the imbalance spans -0.56 dB to +0.56 dB (sigma 0.28 dB)
and the phase error -0.24 to +1.21 degrees. The mismatch spread is twice that
of the first landing, because ro no longer damps a change of bias current in
either branch. The least mu lies at 20 GHz at every corner, where the outputs'
reflection approaches one, and mu' stays above 1.21. With the parallel choke
the imbalance moves up by 0.1 to 0.3 dB, because RFIN then sits 45 mV lower
and M1 gains that much Vds over its replica. At ff, 85 C, 1.62 V with passives
low the least gain over the band is 13.05 dB, the lowest of all corners and
crossings (``signoff sim`` with that corner added to a configuration outside
the project).

The R1 fault (tests/faults/r1_eq13.patch, R1 of six units) applied to a copy
of this revision gives an imbalance of +3.31, +3.82, +3.17 and +3.74 dB at tt,
ss_hot, ss_cold and ff_cold, so row imbalance fails at every corner.

4.6 CPU time
------------

One run of each bench at tt by ``signoff sim`` took, in user time: ac 1.6 s,
ac_pchoke 1.7 s, noise 2.2 s, idd 6.7 s, main 6.0 s and stab 1.6 s. The 30
mismatch samples of ac took 19.5 s.


5 Self-test margin
==================

The self-test decides on a few millivolts at the comparator inputs, so its
margin is set by three things: the offset of the detector pair and the
comparator, the conversion of the detectors, and the load that the self-test
path puts on the balun outputs. Every figure in this section comes from the
schematic. Figures named after a ``signoff sim`` command come from that
command. Figures called hand-run come from short ngspice decks that were run
outside the project with the kit's models, ``ngbehavior=hsa`` and fixed seeds,
and are not kept.

5.1 Comparator
--------------

The comparator keeps its StrongARM topology. Its offset was first split by
device with a hand-run deck that puts a 10 mV source in series with one gate
and bisects the input offset. The table gives the input shift per 10 mV for
each device of the final design at tt.

.. list-table::
   :header-rows: 1

   * - Device
     - Input shift for 10 mV (mV)
   * - Latch pfet (source on the X node)
     - 0.93
   * - Latch nfet
     - 0.11
   * - Reset switches and SR latch devices
     - under 0.01

The latch pfets set the latch share, and their share falls as the input pair's
gm/Id rises, because the X nodes then integrate more difference before the
pfets turn on. The final sizes are in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Input pair
     - pfet_01v8, W = 1200 um, L = 0.5 um, 600 um2 each
     - 0.44 mV sigma of the pair (hand-run, 30 seeds of a diode pair). A
       standard pfet at 0.13 V overdrive (ss_cold) keeps gm/Id high.
   * - Latch pfets
     - pfet_01v8_lvt, W = 72 um, L = 0.5 um
     - Standard thresholds add up to more than 1.62 V at ss_cold
   * - Latch nfets
     - nfet_01v8, W = 18 um, L = 0.5 um
     - Nine times the first area
   * - Tail
     - pfet_01v8, W = 64 um, L = 0.15 um
     - Twice the first width for the larger X nodes
   * - Reset switches
     - nfet_01v8, W = 2 um
     - Twice the first width

The attempts at the offset target (0.5 mV sigma for the comparator alone) are
listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Comparator offset sigma
     - Note
   * - First landing
     - 1.22 mV
     - 150 um2 pfet pair, latch of 2 and 1 um2
   * - 1: low threshold pair of 600 um2 (W = 480 um, L = 1.25 um), latch of
       18 and 9 um2 with low threshold pfets
     - 0.89 mV (``signoff sim signoff/orgbal.toml offset --corner tt
       --samples 30``, compos_mv)
     - The low threshold pfet mismatches more (0.66 mV for the 600 um2 pair
       against 0.44 mV for the standard pfet, hand-run), and at 0.9 V
       overdrive the pair divides the latch pfet offset by only 4.2.
   * - 2: as 1 with a current-limited tail (W = 16 um, L = 0.5 um) and
       latch pfets of 36 um2
     - 0.63 mV (hand-run, 20 seeds)
     - Decision in 4.6 ns at ss_hot, and 5.7 ns with latch pfets of 72 um2
   * - 3: standard pfet pair of 600 um2 at L = 0.5 um, full tail, latch
       pfets of 36 um2 (final)
     - 0.47 mV (hand-run, 20 seeds), 0.37 mV (``signoff sim
       signoff/orgbal.toml offset --corner tt --samples 30``, compos_mv)
     - Target met

A standard pfet pair at L = 1.25 um and a latch with standard pfets both
failed to decide at ss_cold in the hand-run deck (section 5.6).
With the detector output network as source (10 kohm into 1 pF, 5 kohm, 2 pF)
and the input common mode that the detectors give at each corner, the final
comparator separates its outputs by 1.2 V in the time below after the clock
edge, well inside the 6.25 ns high phase. The common-mode kick at its inputs
is larger than before, because the pair's gate capacitance is four times
larger, but its difference between firings stays near 50 uV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode (V)
     - Decision (ns)
     - Common-mode kick (mV)
   * - tt
     - 0.44
     - 1.5
     - 276
   * - ss_hot
     - 0.49
     - 2.6
     - 202
   * - ss_cold
     - 0.37
     - 4.0
     - 146
   * - ff_cold
     - 0.38
     - 0.9
     - 358

5.2 Detector conversion
-----------------------

The conversion is taken here as the change of the comparator input difference
over the change of the gate amplitude difference when A and B swap their
attenuators, with equal 63 mV tones at the taps (hand-run, DET_EN at 20 ns,
the swap at 420 ns, read 300 ns later). The first landing measured 0.425 at
tt by this definition. The 0.3 of the budget is the same deciding voltage
(3.5 mV) referred to the 11.8 mV step of a 1.5 dB change at 63 mV, while the
gate sees only the through ratio of the divider (0.85 then), so its step was
8.7 mV. The target of 0.4 in the budget's terms means about 0.55 at the gate,
which is the weak-inversion limit I1/I0 at 50 mV for this device. The three
attempts below were made on the first landing's divider at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Conversion at the gate
     - Settling after the swap (ns, 0.2 mV)
   * - First landing (bleed 4 uA per detector, 3.3 uA measured)
     - 0.425
     - 185
   * - 1: bleed halved (2 uA)
     - 0.420
     - 248
   * - 2: detector W/L four times (W = 80 um, L = 0.25 um, same area)
     - 0.429
     - 175
   * - 3: hold capacitor 2 pF, on the final divider
     - 0.402 (0.389 with 1 pF)
     - 225 at tt and 241 at ss_cold, over the 212 ns of Settle B

The conversion does not follow the bleed, because the device already runs in
weak inversion at 3.3 uA. The settling of the detector output is set by the
bleed current and the capacitance on the hold node and the low-pass (about
3 pF), so a smaller bleed only slows Decide 2. The bleed stays at 4 uA and
bias_mirror is unchanged. The target is missed. On the final divider the
conversion is 0.39 at tt, 0.34 at ss_hot, 0.46 at ss_cold and 0.44 at
ff_cold (hand-run), and 0.24 at tt in the budget's terms.

5.3 Tap load in both modes
--------------------------

Biased for the test, the rectifier gate takes 77 fF against 40 fF at rest
(operating point at tt), which loaded each tap 25 fF more once DET_EN rose and
moved the OUTP to OUTN ratio. Each peak_det now carries a load trim, a pfet of
6 um2 with its gate on the detector gate and its source and drain on IBLEED.
At rest IBLEED is at VDD and the gate at VSS, so the pfet is inverted and adds
the missing capacitance. In test mode the gate (VBD, 0.96 V) sits above
IBLEED (0.8 V), so the pfet is depleted and adds only about 10 fF. IBLEED is
already switched by DET_EN, so bias_mirror needs no change.

The trim raises the load in both modes to that of the test mode. To bring the
tap back near its budget, Ca was lowered from 571 to 370 fF, Cb from 131 to
95 fF and Ccomp from 77 to 50 fF. The through ratio falls from 0.85 to 0.77,
which costs about 15% of every deciding voltage. The table gives the load of
the self-test path on one tap at 2.5 GHz (AC run of the dividers, detectors,
bias and comparator with a source on each tap, hand-run), without the mixer
quad, and the through ratio in test mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal mode (fF)
     - Test, through (fF)
     - Test, attenuated (fF)
     - Through ratio
     - Attenuated over through
   * - tt
     - 151.9
     - 152.9
     - 152.5
     - 0.767
     - 0.848
   * - ss_hot
     - 141.0
     - 141.5
     - 140.3
     - 0.745
     - 0.857
   * - ss_cold
     - 163.2
     - 166.1
     - 166.3
     - 0.782
     - 0.843
   * - ff_cold
     - 142.2
     - 143.7
     - 141.9
     - 0.740
     - 0.852

The first landing gave 155.5, 180.8 and 184.4 fF at tt in the same run. In
the whole circuit the OUTP to OUTN ratio now moves by 0.04 dB at most when
test mode starts (section 5.4), against 0.15 to 0.35 dB before. The det bench
sets its tones for a 200 fF tap load (mixer quad included), which puts both
taps within 0.5 mV of 63 mV at tt.

5.4 Deciding voltages
---------------------

The det bench prints the comparator input difference just before the first
firing of each decision (decide1_mv for A·0.841 against B, decide2_mv for A
against B·0.841). The table gives them at each corner from ``signoff sim
signoff/orgbal.toml det --corner CORNER --samples 0``, for the three tone
pairs. The margin of each pair is the decision that sits nearest to zero:
decide2_mv at 0 dB and -3 dB, decide1_mv at 0 dB and +3 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 dB (mV)
     - +3 dB (mV)
     - -3 dB (mV)
     - Ripple, worst (mV)
     - Change between firings, worst (mV)
     - Settling after DET_EN, attenuator (ns)
   * - tt
     - -2.79, 2.92
     - 4.47, 12.75
     - -6.61, -2.35
     - 0.05
     - 0.34
     - 280, 182
   * - ss_hot
     - -2.06, 2.41
     - 4.25, 10.83
     - -5.35, -2.03
     - 0.07
     - 0.27
     - 249, 186
   * - ss_cold
     - -3.54, 3.33
     - 4.80, 14.71
     - -8.01, -2.91
     - 0.05
     - 0.51
     - 306, 192
   * - ff_cold
     - -2.77, 3.35
     - 5.29, 14.02
     - -7.07, -2.45
     - 0.07
     - 0.36
     - 255, 161

The settling stays inside the 362 ns and 212 ns that the sequence allows. The
change between firings exceeds the 0.3 mV target in the decisions far from
zero (Decide 2 of the +3 dB pair, 10 to 15 mV), where it is mostly the last
part of a large step. In the decisions that set the margin it is 0.27 mV at
most, and it always moves the difference towards zero over the three firings
of Decide 2 (the -3 dB pair reads -2.03, -1.83 and -1.76 mV at ss_hot).

The system bench prints the same two differences and the OUTP to OUTN ratio at
the taps, from the fundamental over 20 to 40 ns (before test mode) and over
the first to third firing of Decide 1. The table gives them at each corner
from ``signoff sim signoff/orgbal.toml system --corner CORNER --samples 0``,
with the balun of this revision (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - decide1_mv
     - decide2_mv
     - Ratio before test (dB)
     - Ratio in Decide 1 (dB)
     - Change (dB)
   * - tt
     - 1
     - -5.49
     - 3.41
     - -0.316
     - -0.330
     - -0.014
   * - ss_hot
     - 1
     - -4.50
     - 1.13
     - -0.758
     - -0.764
     - -0.006
   * - ss_cold
     - 1
     - -7.37
     - 3.91
     - -0.420
     - -0.461
     - -0.041
   * - ff_cold
     - 1
     - -2.35
     - 7.67
     - 0.720
     - 0.733
     - 0.013

The deciding voltage of the whole circuit follows the balun's imbalance. At
ss_hot the balun sits at -0.76 dB, so decide2_mv is 1.13 mV, under three
times the offset sigma. It rises as the balun is centred.

Under mismatch the deciding voltages spread with the offset of the detector
pair and comparator. The table gives their mean and sigma over the samples at
tt, from ``signoff sim signoff/orgbal.toml det --corner tt --samples 30`` and
``signoff sim signoff/orgbal.toml system --corner tt --samples 8``.

.. list-table::
   :header-rows: 1

   * - Bench and pair
     - decide1_mv, mean and sigma
     - decide2_mv, mean and sigma
     - Nearest to zero
   * - det, 0 dB
     - -2.84, 1.12
     - 2.86, 1.12
     - -0.06 and 0.47
   * - det, +3 dB
     - 4.42, 1.12
     - 12.69, 1.13
     - 2.01
   * - det, -3 dB
     - -6.67, 1.12
     - -2.41, 1.12
     - 0.38 (sample 15, returns PASS)
   * - system, -20 dBm
     - -6.18, 1.12
     - 2.72, 1.15
     - 1.12 (sample 8)

5.5 Rows
--------

The rows of the self-test were run one bench at a time with ``signoff sim``
on the schematic. The table gives the result of each.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
   * - offset (30 samples)
     - 3.98 mV at 3 sigma, met (limit 6 mV, target 2.4 mV missed)
   * - offset_corners
     - 0.005, 0.003, 0.035 and -0.005 mV at tt, ss_hot, ss_cold and
       ff_cold, met
   * - detect_pass, detect_high, detect_low
     - codes 1, 2 and 3 at every corner, met
   * - detect_pass_mismatch, detect_high_mismatch (30 samples)
     - every sample returns its code, met
   * - detect_low_mismatch (30 samples)
     - missed: sample 15 returns PASS with decide2_mv of 0.38 mV
   * - system_pass
     - code 1 at every corner, met
   * - system_pass_mismatch (8 samples)
     - every sample returns PASS, met

Over the 30 samples of the offset bench the detector pair gives 1.25 mV sigma
and the comparator 0.37 mV, so the detector pair now sets the offset. Its
share comes from the threshold mismatch of the two 20 um2 followers (a diode
pair of that size gives 1.3 to 1.5 mV in a hand-run with 40 seeds, for L from
0.25 to 2 um). Twice the area would cut it by 1.4, but the gate load would
then force a through ratio near 0.6 at the same tap load, which loses more
deciding voltage than the offset gains. The -3 dB pair is the weak case: its
deciding voltage (-2.41 mV mean) is only 2.2 sigma from zero, so about one
sample in 60 returns PASS.

5.6 Design failures
-------------------

The following failures were met while the self-test margin was reworked.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Comparator with a 600 um2 standard pfet pair at L = 1.25 um gave no
       decision at ss_cold (hand-run)
     - Threshold 1.15 V at ss_cold against 1.25 V of source-gate voltage
       with the detector outputs at 0.37 V
     - Pair at L = 0.5 um and W = 1200 um
   * - Comparator latch stuck with both outputs near 0.58 V at ss_cold
       (hand-run)
     - Standard pfet (1.12 V) and nfet thresholds at L = 0.5 um add up to
       more than 1.62 V
     - Low threshold latch pfets
   * - Comparator offset 0.89 mV with four times the pair area
     - Low threshold pair mismatch and low gm/Id at 0.9 V overdrive
     - Standard pfet pair (section 5.1)
   * - Tap load 187 fF in both modes after the load trim was added
     - The trim raises the rest load to the test-mode load
     - Smaller Ca, Cb and Ccomp (section 5.3)

5.7 CPU time
------------

CPU time was taken as the user time of ``signoff sim`` runs with one ngspice
thread per run, divided by the number of runs, while the machine was shared.
The det bench takes 52 s for its 1 us run (``signoff sim signoff/orgbal.toml
det --corner tt --samples 30``, 93 runs in 81 min) and the system bench 56 s
(``signoff sim signoff/orgbal.toml system --corner tt --samples 8``, 9 runs in
8.4 min). The larger comparator adds about 4 s to a det run. The offset bench
takes 33 s per run (31 runs in 17 min).

5.8 Open findings
-----------------

The following points are open after this revision.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Note
   * - detect_low_mismatch misses at 1 of 30 samples
     - The detector pair's offset (1.1 to 1.25 mV sigma) against 2.4 mV of
       deciding voltage at -3 dB. Attenuating by 0.854 in place of 0.841
       would balance the -3 dB and 0 dB margins at about 2.6 mV (a PASS
       window of +-1.37 dB), which still leaves sample 15 at about 0.16 mV.
   * - Offset target 2.4 mV at 3 sigma missed (3.98 mV)
     - Set by the detector pair, see section 5.5
   * - Detector conversion target missed (0.39 at the gate, tt)
     - Section 4.2
   * - Whole-circuit deciding voltage at ss_hot 1.13 mV
     - Follows the balun's -0.76 dB at ss_hot, and rises as the balun is
       centred
   * - Change between firings over 0.3 mV
     - Only in decisions more than 10 mV from zero (section 5.4)
   * - The tap load falls to 141 fF at ss_hot and rises to 166 fF at ss_cold
     - It follows the MIM and gate capacitance over the corners, equally in
       both modes

6 Layout
========

balun_core and bias_mirror are drawn by ``layout/balun_core.tcl`` and
``layout/bias_mirror.tcl``, which place the kit's Magic device generators
(``sky130::*_draw`` with their defaults) and wire them with the painting
helpers in ``layout/draw.tcl``. ``make layout`` runs both in Magic batch mode
and writes ``build/layout/balun_core.gds`` and ``build/layout/bias_mirror.gds``.
``make layout-pictures`` writes ``doc/balun_core.png`` and
``doc/bias_mirror.png`` from them. The sizes sit in named variables at the top
of each script and equal the schematics, so no device size of either
schematic was changed for the layout. The schematics lost their Cw wiring
estimates once drawn, because the extraction now gives that capacitance.

6.1 balun_core
--------------

Every MOS is a row of 5 um fingers from one generator call, with one dummy
finger at each end shorted to the stripe beside it. Source and drain stripes
each carry a row of via1 onto a metal2 plate, the source plate over the lower
2.85 um of each 5 um finger and the drain plate over the rest, and each plate
has a full via2 field into a metal3 band. The gate contacts, interleaved top and
bottom by the kit's rule for short channels, are strapped on metal1 on both
sides and meet on a metal2 column beside the row.

M1 and M2 lie side by side with their cascodes directly over them, so the
drain band of each device is the source band of its cascode. The source band
of M2 runs straight down into the VSS bus, which is doubled on metal4 and
carries the VSS port. The source band of M1 and of its replica runs down into
the RFIN band, which merges into the bottom plate of Cc. CG1 and CP hang under
the VSS bus with their bottom plates merged into it, and their top plates are
tapped on metal5 (G1 to M1's gate column, VG1 to RP). Cbal sits beside M2C,
bottom plate on the VSS bus and top plate on the OUTN band. Rb hangs under the
G2 column, and RF and RP stand beside the replica.

R1 and R2 are four equal res_generic_po units of 8 x 9.35 um in one row, in
the order R1, R1, R2, R1. The units that end on OUTP and OUTN drop straight
onto the cascode drain bands on metal2 stubs of the same shape, and the other
heads meet on metal3 lanes above and below the row. The lowest lane is VDD,
which also takes the cascode gates. Every port is labelled on metal in the top
cell.

6.2 bias_mirror
---------------

The pfets form one row under the VDD rail and the nfets one row over the VSS
rail, with a channel of metal3 tracks between them, one per net. Each source
or drain stripe leaves as a vertical stub, to its rail or to its net's track.
The nfet stubs are metal2, and the pfet stubs are stacked to metal4, so that
the two rows' stubs cross the channel without meeting. Every device keeps the
schematic's finger width. The balun mirror (2, 14 and 13 fingers of 10 um)
is placed as M2 feed part, M1 feed half, diode, M1 feed half, M2 feed part
(7, 7, 2, 7 and 6 fingers), so that the three share one centroid. Each matched
device ends in dummy fingers. Taps run above and below each row, because the
16 um and 10 um fingers would otherwise sit more than 15 um from a tap.

6.3 Area
--------

The areas are the bounding boxes reported by
``signoff run signoff/orgbal_core.toml`` (extracted layout).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Largest parts
   * - balun_core
     - 10640
     - CG1 (44.5 um), Cc (42.4 um), CP (22.4 um)
   * - bias_mirror
     - 5253
     - balun mirror row, Mbd (16 x 10 um), Cvbd (15.8 um)

6.4 Drawn resistance
--------------------

The extraction is capacitance only, so the resistance of the straps is not
simulated. The table gives the figure computed from the drawn geometry with
the kit's Magic extraction values (metal1 and metal2 0.125 ohm/sq, metal3 and
metal4 0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm per cut) and the
cut counts of ``build/layout/balun_core.gds``. Each source stripe carries 8
via1 cuts. An inner stripe feeds two fingers and an end stripe one, so N
stripes in parallel count as Sum(n)^2/Sum(n^2) of them (26.5 for M2, 6.8 for
M1).

.. list-table::
   :header-rows: 1

   * - Path
     - Part
     - Resistance (ohm)
   * - M2 source to the VSS port
     - metal1 stripe above the vias (2.2 um of 0.23 um, 0.077 ohm each)
     - 0.003
   * -
     - via1, 8 per stripe
     - 0.021
   * -
     - via2 field, 390 cuts
     - 0.009
   * -
     - metal3 band to the bus (0.16 sq) beside via3 (663 cuts) and metal4
     - 0.006
   * -
     - total (limit 0.1)
     - 0.040
   * - M1 source to the RFIN port
     - metal1 stripe above the vias
     - 0.011
   * -
     - via1, 8 per stripe
     - 0.083
   * -
     - via2 field, 108 cuts
     - 0.032
   * -
     - metal3 band to the port, 5.2 um of 7.5 um (0.70 sq)
     - 0.033
   * -
     - total (limit 0.2)
     - 0.160
   * - R1 straps, VDD port to OUTP
     - five head-to-lane joins, each via2 (21 cuts), a 3 um metal2 stub and via1 (92 cuts), 0.27 each
     - 1.35
   * -
     - P1 lane (18 um of 1.4 um) and P2 lane (9 um)
     - 0.90
   * -
     - OUTP drop (via1, 8 um stub, 21 via2 cuts)
     - 0.54
   * -
     - VDD lane from the port, metal3 and metal4
     - 0.24
   * -
     - total, against R1 = 170 ohm
     - 3.0 (1.8%)
   * - R2 straps, VDD port to OUTN
     - VDD lane, one join and the OUTN drop
     - 0.89
   * -
     - total, against R2 = 57 ohm
     - 0.9 (1.6%)

The strap resistance raises R1 by 1.8% and R2 by 1.6%, which moves the
imbalance by about +0.02 dB and the gain by about +0.15 dB. The top VDD lane
is doubled on metal4 and the VDD port sits at its middle. Apart from the straps, each generated finger carries
its own diffusion contacts, 14 licon (185 ohm each in the kit's extraction
table) and 14 mcon (9.3 ohm) per 5 um stripe. These add 0.50 ohm in M2's
source and 1.95 ohm in M1's, and no drawing can lower them short of more
fingers. They are not counted in the budgets above. Whether the kit's models
already hold this contact resistance was not checked. If they do not, the
OUTN gain reads about 0.3 dB high in every simulation.

6.5 Extracted figures
---------------------

The table gives the figures of the extracted balun_core and bias_mirror in
the whole circuit, from ``signoff sim signoff/orgbal.toml ac --corner C
--samples 0`` and the same for the noise bench, against the schematic as it
stood before drawing (with its Cw estimates), from the same runs with
``--schematic``. signoff reports that it simulated the extracted netlists of
both blocks, with the other blocks as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, least in band (dB), extracted
     - 15.24
     - 13.82
     - 15.59
     - 16.96
   * - Gain, schematic
     - 15.49
     - 14.11
     - 15.93
     - 17.12
   * - Imbalance, signed worst (dB), extracted
     - -0.15
     - -0.12
     - -0.07
     - +0.15
   * - Imbalance, schematic
     - -0.04
     - +0.03
     - +0.08
     - +0.18
   * - Phase error, signed worst (deg), extracted
     - -0.25
     - -1.01
     - +0.87
     - -1.17
   * - Phase error, schematic
     - +0.39
     - -0.22
     - +1.66
     - -0.97
   * - S11, greatest in band (dB), extracted
     - -15.7
     - -16.4
     - -15.5
     - -11.5
   * - S11, schematic
     - -15.9
     - -16.8
     - -15.8
     - -11.6
   * - Noise figure at 2.5 GHz (dB), extracted
     - 3.46
     - 4.39
     - 2.88
     - 2.89
   * - Noise figure, schematic
     - 3.45
     - 4.33
     - 2.86
     - 2.92

The extraction costs 0.15 to 0.34 dB of gain (0.29 dB at ss_hot) and at most
0.05 dB of noise figure, inside the budgets of 0.5 dB and 0.3 dB. At ss_hot
the extracted core gives 13.82 dB and 4.39 dB against the targets of 12.5 dB
and 5.3 dB. The row core_gain of ``signoff run signoff/orgbal_core.toml``,
on the two drawn blocks with the quad loads and the self-test taps as
schematic, reads the same gains (least 13.82 dB at ss_hot, 16.96 dB at
ff_cold) and the run ends ``SIGNOFF PASS``. At tt the supply current with the
extracted blocks is 11.1 mA (``signoff sim signoff/orgbal.toml idd --corner
tt``). The other whole-circuit benches were run once on the extracted blocks
without mismatch: det at tt returns codes 1, 2 and 3 for the 0, +3 and -3 dB
pairs, system at tt returns 1 (PASS) with done at 926 ns, and main at ss_hot
gives 14.01 dB. The mismatch rows were not rerun on the extracted blocks.

The core bench takes about 4.5 s of CPU per corner, extraction included, and
the whole ``signoff run signoff/orgbal_core.toml`` about 14 s on 8 cores
(26 s of CPU).

6.6 Layout fault
----------------

``tests/faults/replica_source.patch`` draws the RFIN band from M1's left edge
instead of the replica's, a slip in one coordinate, so the replica's source
plate is left off RFIN. LVS catches it (the replica's source becomes a
13th net). It is written by ``tests/faults/make_replica_source.sh`` and
planted with ``build = "make layout"``. Because the benches now simulate the
extracted core, the R1 fault of ``signoff/orgbal.toml`` patches the layout
script as well (six R1 units in the row) and rebuilds the layout. Patched in a
copy, the extracted whole circuit then reads +2.69 dB imbalance at tt, against
-0.13 dB with the schematic patch alone.

6.7 Failures met while drawing
------------------------------

Each DRC, LVS or extraction failure met while drawing is listed with its cause
and its fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - met2.3b between the source and drain plates
     - Plates wider than 3 um need 0.28 um, and they were 0.14 um apart
     - Plates 0.3 um apart, via regions 0.4 um apart
   * - li.5 on the substrate taps
     - The local interconnect was inset from the tap on every side
     - Local interconnect over the full length of each tap
   * - met4.2 and met4.5b at the VSS bus
     - The bus's metal4 came within 0.3 um of the generated bottom plate straps
     - Metal4 of the bus kept 1.3 um below the capacitors and joined to the straps
   * - Contact overlap between cells at CG1's top plate
     - A via4 landed on the generated plate contacts (via3)
     - Each top plate is tapped on metal4 just above the capacitor
   * - met5.3 and met5.1 at the via4 taps
     - Metal5 enclosed via4 by 0.1 um, and a 0.05 um step made a narrow notch
     - Metal5 0.15 um around via4, edges aligned
   * - First LVS of balun_core: R1 chain shorted to VSS
     - The lowest lane overlapped the bottom plate of Cbal
     - Lanes start 1.6 um above Cbal, which also clears capm.11
   * - met3.6, met3.4 and met1.6 in bias_mirror
     - Small metal3 pads of the pfet stubs, via2 without metal3 margin, and the unused bottom gate contact of single short fingers
     - Larger pads, 0.03 um of metal3 beside each via2, the unused contact enlarged
   * - LU.2 and LU.3 in bias_mirror
     - Mbd (16 um) and the 16 um pfet lay more than 15 um from a tap
     - A second tap row over the nfets and under the pfets
   * - m1.2 in bias_mirror (KLayout)
     - Two abutting n-tap pieces left 0.12 um between their metal1
     - One tap over the whole length
   * - LVS of bias_mirror: Mbp2 W = 72 um against 56 um
     - The stripe list of one M2 feed part had two fingers too many
     - Stripe list corrected
   * - Extracted supply current 4% low at ss_hot (5.38 mA against 5.62 mA)
     - The first mirror recut 10 um fingers to 5 um for symmetry, and the narrower fingers fall in another model bin
     - Every device keeps the schematic's finger width
   * - LVS refuses the schematics
     - The Cw capacitors are ideal elements
     - Removed once the sizes were final
   * - R1 fault no longer moves the imbalance
     - The benches simulate the drawn core, which the schematic patch leaves alone
     - The patch changes the layout script too, and the fault rebuilds the layout

6.8 Gate resistance
-------------------

The kit's MOS models set rgatemod = 0, so the poly of the gate fingers makes
no noise in ``.noise``. Its share was estimated from the drawn rows. Every
device of balun_core is a row of 5 um fingers at L = 0.15 um. Below
L = 0.26 um the kit's generator interleaves the poly contacts, so each finger
is contacted at one end only, odd fingers on the top strap and even fingers on
the bottom one, and a third of the finger's poly is in series with its gate.
The neck to the poly pad (0.11 um at 0.15 um), one licon and one mcon are added
to it. Each strap is a 0.71 um metal1 line fed by one via1 from a metal2 column
beside the row. A strap is reduced to the resistor that makes the same noise
when every finger draws the same gate current, and the two straps are taken in
parallel. ``python3 -m orgbal.gateres CORNER TEMP`` prints the result.

The kit figures are those that its ngspice models use at each resistor corner.

=============================  ======  ========  ======  ==========
Figure                         Low     Typical   High    tc1 (1/K)
=============================  ======  ========  ======  ==========
Poly sheet (ohm/sq)            42.1    48.2      55.6    8.9e-4
Licon (ohm)                    61.3    145.3     213.9   1.25e-3
Mcon (ohm)                     3.91    9.30      18.61   1.07e-3
Via1 (ohm)                     2.75    4.50      11.85   1.08e-3
Metal1, metal2 (ohm/sq)        0.111   0.125     0.139   3.2e-3
=============================  ======  ========  ======  ==========

At 27 C with the typical figures one finger has 535.6 ohm of distributed poly
(48.2 ohm/sq over 33.3 squares, divided by 3), 35.3 ohm of neck, 144.7 ohm of
licon and 9.3 ohm of mcon, 724.9 ohm in all. The table gives each device's
shares at tt.

======  ====================  ============  ==========  ========  ===========  ===========
Device  Fingers, top, bottom  Fingers       Straps      Via1      Column       Total
======  ====================  ============  ==========  ========  ===========  ===========
M1      7, 6                  55.8 ohm      0.5 ohm     2.3 ohm   0.2 ohm      58.7 ohm
M1C     7, 6                  55.8 ohm      0.5 ohm     2.3 ohm   0.8 ohm      59.3 ohm
M2      26, 26                13.9 ohm      1.0 ohm     2.2 ohm   0.5 ohm      17.7 ohm
M2C     26, 26                13.9 ohm      1.0 ohm     2.2 ohm   0.8 ohm      18.0 ohm
======  ====================  ============  ==========  ========  ===========  ===========

At ss_hot (low figures, 85 C) the totals are 47.9, 48.5, 14.5 and 14.8 ohm, and
with the high figures at 85 C they are 79.6, 80.4, 26.4 and 26.8 ohm. The
routes beyond the taps and the via stacks, which have many cuts, add less than
0.5 ohm and are left out.

Each resistor was put in series with its gate in copies of the noise bench's
decks on the extracted core, with every finger moved to the new gate node,
and the copies were run with plain ngspice. A copy with 1 mohm resistors gives
back 3.46 dB at tt and 4.39 dB at ss_hot. The table gives the rise of the
noise figure at 2.5 GHz with each resistor alone and with all four.

========  ======  =====  =====  =====  =====  ==============
Corner    M1      M1C    M2     M2C    All    NF with Rg
========  ======  =====  =====  =====  =====  ==============
tt        0.001   0.001  0.871  0.023  0.906  4.37 dB
ss_hot    0.007   0.004  0.648  0.019  0.682  5.07 dB
========  ======  =====  =====  =====  =====  ==============

M1's gate noise reaches the outputs as its channel noise does and cancels at
the balance. M2's gate noise sits in series with the input of the CS branch
and does not cancel. At tt M2's resistor gives 25.5% of the output noise power
(``.noise`` with one point per summary), because gm2·Rg2 is about 1.4. The same
copies of the ac bench move the phase error from -0.25 to +2.99 degrees at tt
and from -1.01 to +1.45 degrees at ss_hot, and the least gain by 0.05 dB and
0.01 dB. With Rg the noise figure at ss_hot (5.07 dB) is just over the 5.0 dB
target of this revision and inside the 6 dB limit. The estimate takes the
low-frequency distributed factor, which holds while each finger's R·C stays
small at 2.5 GHz (about 0.25 for 1.6 kohm and 10 fF). M2's fingers make 13.9
of its 17.7 ohm, so fingers of half the width at the same total width would
cut the finger share to a quarter. That is a redraw of balun_core, left to
the revision that redraws the core.

7 Joined revision
=================

The balun revision, the self-test changes and the drawn core were joined and
run whole with ``signoff run signoff/orgbal.toml`` (8 cores). balun_core and
bias_mirror are simulated from their extracted netlists in every bench, and
the other blocks from their schematics with their Cw estimates. Every corner
row is met. The two rows below fail under mismatch and stand in
``signoff/pending``.

7.1 Tap source of the self-test benches
---------------------------------------

The det and offset benches drive each tap through the balun's output
resistance. With OUTN cascoded, that output is R2 alone (56.7 ohm) rather
than R2 with ro2 of the first landing, so the B source was changed from
95 ohm to 57 ohm. The det bench then reads 63.4 mV and 62.6 mV at the taps
at tt (``signoff sim signoff/orgbal.toml det --corner tt --samples 0``).

7.2 Detector rows under mismatch
--------------------------------

With the drawn bias_mirror in the netlist, the 30 samples are other draws
than those of the schematic runs in section 5, and three of them fall
outside the window. The table gives the failing samples of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - Sample
     - Code
     - Deciding voltage (mV)
   * - detect_pass_mismatch
     - 9
     - 2 (HIGH)
     - -0.39 at Decide 1
   * - detect_low_mismatch
     - 9, 24, 30
     - 1 (PASS)
     - -0.02, +0.27, -0.18 at Decide 2

Over the 30 samples the 1.5 dB steps sit at -2.9 mV (Decide 1, 0 dB pair),
+2.8 mV (Decide 2, 0 dB pair) and -2.5 mV (Decide 2, -3 dB pair), and every
deciding voltage of a sample moves with one shift of 1.2 mV sigma, which the
detector pair's threshold mismatch sets. That is a margin of 2.1 to
2.4 sigma, so about one sample in 50 fails each decision. Sample 9 carries
the largest shift (+2.5 mV) and fails both rows. The comparator's own share
(0.37 mV sigma) is inside its target, and the attempts on the detector
conversion are in section 5.2. A larger detector would need a larger Ca to
hold the through ratio, which adds about 85 fF to each tap and moves the
OUTP pole and the drawn Cbal, so it was not tried in this revision.

7.3 Whole circuit in test mode
------------------------------

The table gives the system bench at -20 dBm on the extracted core (sign-off
run). The deciding voltage is the smaller magnitude of the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Decide 1 (mV)
     - Decide 2 (mV)
     - Tap ratio in normal mode (dB)
     - Shift when test mode starts (dB)
   * - tt
     - 1
     - -5.28
     - 4.17
     - -0.17
     - 0.016
   * - ss_hot
     - 1
     - -3.34
     - 2.73
     - -0.13
     - 0.018
   * - ss_cold
     - 1
     - -6.49
     - 5.57
     - -0.11
     - -0.008
   * - ff_cold
     - 1
     - -4.62
     - 5.48
     - 0.09
     - 0.035

The least deciding voltage is 2.73 mV at ss_hot, against 1.3 mV on the first
landing and the target of 2.4 mV. Over the 8 samples of system_pass_mismatch
at tt every sample returns PASS, and the least deciding voltage is 2.45 mV
(sample 1, Decide 1).

7.4 Settling and kickback
-------------------------

The det bench on the joined revision settles within 312 ns of the 362 ns
after DET_EN (ss_cold, -3 dB pair) and within 192 ns of the 212 ns after
the attenuator change (ss_cold, +3 dB pair). The ripple stays under 0.07 mV.
The change between firings reaches 0.50 mV at ss_cold with the +3 dB pair
and 0.34 mV at tt, over the 0.3 mV target, in decisions that lie 5 to 15 mV
from zero. The decisions within 3 mV of zero change by 0.27 mV at most.

7.5 Crossings
-------------

``make crossings`` ran the ac, noise, offset, det (0 and +-3 dB) and system
benches at the seven crossings on the drawn revision and wrote
doc/crossings.rst. Every figure held to a row is met. The least gain is
12.91 dB (ff, 85 C, 1.62 V, passives low), the imbalance lies within -0.16 to
+0.27 dB, the noise figure is at most 4.29 dB, and the least whole-circuit
deciding voltage is 2.31 mV (the same crossing). The run took 47 minutes of
CPU (14 minutes on 6 cores).

7.6 Design targets missed
-------------------------

The targets below were missed after the recorded attempts, and each stands
in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1

   * - Target
     - Best figure
     - Attempts
   * - Offset at most 2.4 mV at 3 sigma
     - 4.28 mV (sign-off run, extracted bias_mirror), 3.98 mV on the
       schematic
     - Three comparator sizings (section 5.1); the detector pair dominates
   * - Detector conversion of a 1.5 dB step at least 0.4
     - 0.39 at the gate, 0.24 from the tap
     - Three (section 5.2)
   * - Kickback and drift under 0.3 mV
     - 0.50 mV at ss_cold, +3 dB pair
     - Output capacitance and comparator sizing (section 5.1)
   * - Imbalance within +-0.3 dB with the parallel choke
     - +0.43 dB at ff_cold
     - Replica at the density of M1, cascodes (section 4.4)

7.7 CPU time
------------

The sign-off run of signoff/orgbal.toml took 23.6 minutes on 8 cores (176
minutes of CPU). One det run at tt takes 73 s of CPU and one system run 129 s
(``signoff sim ... --corner tt --samples 0 -j 1``, on the extracted core), so
the det bench's 102 runs take about 124 minutes of the total and the system
bench's 12 runs about 26. ``signoff run signoff/orgbal_core.toml`` took 12 s.

The whole CI run (``.ci/run`` on a clean clone of main, empty HOME, 8 cores)
took 23.7 minutes (176 minutes of CPU), of which the specification rows of
signoff/orgbal.toml took 1393 s. It ended SIGNOFF OPEN for orgbal and SIGNOFF
PASS for orgbal_core.

8 Model and sequencer
=====================

8.1 Model network and fit
-------------------------

The Verilog-A model (model/orgbal_balun.va) is the linear network of the die
between RFIN, OUTP and OUTN: the input admittance, one transadmittance per
branch from the pin voltage, and one admittance per output. The die here is
balun_core, bias_mirror and the two self-test taps (cap_div in the through
state and peak_det), so the taps' load is inside the output admittances and
the mixer quad, choke and port stay in the application circuit of both runs.
Each branch carries one pole, because at 2.5 GHz the transadmittances turn by
3 to 8 degrees, which a pure conductance would put into the phase balance.
The model also carries the DC level of each output, so that the quad gates
sit at the operating point that the transistors give them.

The parameters are fitted from three AC runs of the blocks at the same
corner. In each, one pin is driven at 1 V and the other two are held at AC
ground by 1 F capacitors, which leave the operating point alone. The currents
into the three pins give the Y parameters. The shunt terms are fitted as
g + jωc and the transadmittances as gm/(1 + jωτ) on their reciprocal, which is
linear in both unknowns, by least squares from 2.2 to 2.8 GHz. k is read at
M2's gate (v(xdie.xcore.g2), a net that the extraction keeps), and gm2 is the
CS transadmittance divided by k. The reverse terms (OUTP and OUTN back to the
pin and to each other) are at most 0.84% of the forward ones, at ff_cold, so
the unilateral network holds. The fit stops with an error where a residual
exceeds 5% or a reverse term 2% of the forward ones.

A first trial with guessed poles (19 ps and 9 ps) missed OUTP by 17% at
2.5 GHz, so the poles are fitted. The fitted poles are 5.6 to 9.1 ps on the CG
branch and 6.5 to 10.2 ps on the CS branch.

The first model bench set ``.param vdd = 1.8`` after the kit header, as the
plain decks do, and so ran every corner at 1.8 V. In a plain deck signoff
drops the deck's own vdd, but a command bench's deck is run as written, so
ss_hot read 14.43 dB rather than 13.99 dB and ff_cold 16.09 dB rather than
17.07 dB (with the start-up file below still in place). The model decks now take vdd from the header alone.

The same bench also wrote a ``.spiceinit`` into its run folder to set one
thread. ngspice reads that file in place of signoff's start-up file, which
also sets the kit's HSPICE reading (``ngbehavior=hsa``) and loads the compiled
model. On the schematic the transistor run then read 15.36 dB at tt against
15.84 dB from the ac bench. The extracted netlist, whose devices carry no
finger count, read the same either way. The bench now writes no start-up file
and stops if signoff's is not set.

The table gives the model bench on the extracted core at each corner
(``signoff sim signoff/orgbal.toml model -j 2``).

=========  ===================  ================  ========  ===================
Corner     Transistors (dB)     Model (dB)        err_db    Largest residual
=========  ===================  ================  ========  ===================
tt         15.480               15.450            −0.030    0.27%
ss_hot     14.018               13.989            −0.028    0.23%
ss_cold    15.868               15.840            −0.027    0.34%
ff_cold    17.123               17.051            −0.071    0.16%
=========  ===================  ================  ========  ===================

The model fault (tests/faults/model_coutn_sign.patch, written by
``tests/faults/make_coutn_sign.sh``) drops the sign of the OUTN capacitance in
the Verilog-A. OUTN then leads where it should lag, and err_db falls to
−0.91 dB (ff_cold) to −1.82 dB (ss_cold), so spec:model_gain fails at every
corner (``signoff sim signoff/orgbal.toml model -j 2`` in a patched clone).

8.2 Sequencer bench and reset test
----------------------------------

tb/orgbal_seq_tb.sv runs the sequencer in Icarus against behavioural models of
the detector pair and the comparator. Each detector gives its pedestal plus
0.39 times its gate amplitude, with the 0.841 step while its divider is on,
and a seeded threshold draw (1.25 mV sigma for the pair). The comparator has
0.37 mV of offset, 0.3 mV of noise at each firing from seeded draws, and a
regeneration time that grows as ln(1/abs(input)), with its output unknown until
it decides. The expected verdict of each case is worked out from the part's
own values. The cases cover PASS, HIGH and LOW, the code 00, slow
regeneration, one and two wrong firings, 240 seeded parts across ±4 dB,
repeated tests, and test_en falling and rst_n low in every step. The bench
reports 0 failures.

tb/orgbal_seq_reset_tb.sv puts X on rst_n, test_en and cmp at 12 points of
the sequence, with the clock running or stopped at X, and then asserts rst_n
(25 scenarios). It counts every output that is still unknown one clock period
after reset, and finds none. It was checked once against a verdict register
left out of reset (20 unknown outputs) and a synchronous reset (7).

No design failure was found in rtl/orgbal_seq.sv. The logic fault
(tests/faults/seq_majority.patch, written by
``tests/faults/make_seq_majority.sh``) drops one of the three product terms of
the majority, and the seq bench then counts 36 failures.

8.3 Sequencer flow
------------------

flow/run.sh takes rtl/orgbal_seq.sv through the stock OpenROAD flow on
sky130hd at 80 MHz (flow/config.mk, flow/constraint.sdc), reading the
SystemVerilog with Yosys's slang front end. The 5% derate (0.95 early, 1.05
late) is in the SDC, so that the flow's own timing repair works with it. The
I/O delays are 20% of the period. rst_n and test_en are asynchronous clears,
so they get a one-period maximum delay and no hold check. After the flow and
the platform's KLayout DRC, OpenSTA times the routed block once per corner,
with one corner loaded at a time, and ``python3 -m orgbal.flow`` prints the
three figures. The table gives the result (``signoff sim signoff/orgbal.toml
flow --corner tt``, one core, 104 s).

==========================  ===============================================
Figure                      Value
==========================  ===============================================
route_violations            0 (route markers, antenna nets and DRC markers)
setup_slack_ns              +6.26 (slow, count to votes), +9.26 at fast
hold_slack_ns               +0.16 (fast, enable_meta to run_n), +0.66 at slow
Cells                       147 (24 flops, 31 tap cells), 1460 um2
Core, die                   53.36 x 51.68 um, 57.76 x 57.76 um (3336 um2)
==========================  ===============================================

The slow corner is ss_n40C_1v60, because at 1.60 V temperature inversion makes
the cold library slower than ss_100C_1v60 (6.07 ns against 6.77 ns of setup
slack on the first layout). The fast corner is ff_n40C_1v95, whose hold slack
is the least of the fast libraries (0.128 ns against 0.144 ns at ff_100C on the
first layout). The SPEF comes from the flow's own nominal extraction, so both
corners use the same parasitics.

The first layouts, at a place density of 0.60 with no cell padding, left three
met1 spacing markers between neighbouring cells, which took 60 s of extra
router iterations. One site of padding beside every cell
(CELL_PAD_IN_SITES_*_PLACEMENT = 1) lets the router finish in two iterations.
This also follows the kit's advice on conb_1 and rule npc.2, which the kit's
KLayout deck does not check, because its front-end rules are off. Yosys
re-encodes the step state machine as one-hot, so the netlist has 24 flops
rather than the 21 of the RTL, under other names.

8.4 Two-tone IIP3
-----------------

The iip3 bench (benches/iip3.sp, measured by ``python3 -m orgbal.iip3``) runs
the extracted balun_core and bias_mirror at tt in the application circuit of
the core bench, with the self-test taps in the through state. Two tones at
2.495 and 2.505 GHz are applied at −35, −27.5 and −20 dBm of available power
per tone, and the products at 2.485 and 2.515 GHz are read from OUTP − OUTN.
Each level is a transient with a fixed 10 ps step and reltol of 1e-5, whose
spectrum is taken over 200 ns after 60 ns of settling. One beat period (100 ns)
is not enough, because the two tones repeat only every 200 ns, and over 100 ns
the even-order products leak about 1e-3 of their amplitude into the IM3 bins.
Over 200 ns every mixing product has a bin of its own, and the bins at
2.5 GHz + k·10 MHz hold none, so they give the floor. The table gives the
figures at each level (``make iip3``, which runs ``signoff sim
signoff/orgbal.toml iip3 --corner tt``).

===================  ==================  ====================  ===========  =====================
Level (dBm/tone)     Fundamental (dBV)   IM3 low, high (dBV)   Floor (dBV)  IIP3, worse side (dBm)
===================  ==================  ====================  ===========  =====================
−35                  −30.31              −119.28, −121.21      −154.4       +9.49
−27.5                −22.81              −96.16, −98.05        −129.9       +9.17
−20                  −15.33              −73.30, −75.16        −106.5       +8.98
===================  ==================  ====================  ===========  =====================

The fitted IIP3 is +9.21 dBm at 2.485 GHz and +10.15 dBm at 2.515 GHz, against
the stretch limit of −5 dBm. IM3 rises 3.07 dB per dB and the fundamentals
0.9985 dB per dB. The floor bins grow with about the third power of the level,
so they hold the residue of the bias settling after the tones start (a time
constant near 45 ns) rather than integration error. In a window opened after
220 ns the floor was −177 dBV at a 5 ps step and −159 dBV at 10 ps. IM3 lies at
least 31 dB above the floor, which bounds the settling error at 0.25 dB on IM3
and 0.12 dB on IIP3, and a 5 ps step moved the fitted figure by 0.002 dB. The
bench takes 119 s of CPU at tt (235 s with a 5 ps step), so it runs in CI.

8.5 Detector rows under mismatch
--------------------------------

detect_pass_mismatch and detect_low_mismatch fail in 1 and 3 of 30 samples
(section 7.2). This section first judged them out of reach from a larger
detector pair on the same divider with the balun unchanged, which moved the
imbalance by -2.1 dB. That left out a divider solved again for each detector,
a balun whose phase is held for the extra load, and other dividers. Section 9
weighs all of them with one figure of merit and five recorded attempts. The
drawn detector channel turns out to sit at the optimum of that figure for its
tap load, so the rows are out of reach in this architecture: the 3.3 sigma of
the target needs a rectifier pair near 90 um2 and about 470 fF of tap, which
the gain at the worst crossing does not allow.

8.6 CPU time
------------

The new benches are short: the model bench takes about 17 s of CPU at each
corner, the seq bench 2 s, the flow bench 104 s on one core and the iip3 bench
119 s at tt. The whole CI run (``.ci/run`` on a clean clone of main, empty
HOME, 8 cores) took 26.0 minutes (195 minutes of CPU), of which the
specification rows of signoff/orgbal.toml took 1504 s and its three faults
14 s. It ended SIGNOFF OPEN for orgbal, with only detect_pass_mismatch and
detect_low_mismatch open, and SIGNOFF PASS for orgbal_core.
``python3 -m orgbal.datasheet`` run on that CI run's folders wrote the
committed datasheet and plots again without a change.

9 Margin revision
=================

The self-test decides by the difference that a 1.5 dB step makes at the
comparator, and it fails a part when the offset of the detector pair and the
comparator is larger than that difference. This section weighs every lever
on that margin against the load that the self-test puts on the balun
outputs, records each attempt, and gives the figures of the revision. Hand-run
figures come from short decks run outside the project with the kit's models,
``ngbehavior=hsa`` and one thread, and are not kept. Figures named after a
``signoff sim`` command come from that command, with balun_core and
bias_mirror extracted and the self-test blocks as schematics.

9.1 Figure of merit
-------------------

The deciding voltage of a 1.5 dB step is

    Δ = c(r·A) · r · A · (1 − 0.841)

where A is the tap amplitude, r the through ratio of the divider and c the
conversion of the detector at its gate amplitude. The offset sigma is

    σ² = (4.75 mV·um)² / (W·L) + σ_bleed² + σ_comparator²

because the kit gives each nfet_01v8 a Vt sigma of 3.356 mV·um/sqrt(W·L) and
the rectifiers pass 0.99 of their Vt difference to the comparator input. The
detector's gate side Cg grows with W·L (about 3.9 fF/um2 with the load trim,
plus 26 fF of wiring, trim and Cb branch). With the divider of cap_div the
tap load is

    L = r·Cg + 0.159·r²·Cg/(1 − r) + Cw

where the second term is Ccomp, which holds the load equal in the
attenuated state, and Cw the wiring on the tap (12 fF). At a fixed tap load
the figure Δ/σ follows r·c(r·A)/sqrt(r + 0.159·r²/(1 − r)), which varies by
less than 5% from r = 0.7 to 0.85 and falls on either side. The drawn
revision (r = 0.767) sits at that optimum, so at a fixed load neither a
larger nor a smaller detector raises the margin, and only a larger load or a
lower offset share outside the rectifiers can.

The table gives the figure for the drawn revision and each way of spending
more load. The least decision is the smallest of the four decisions that set
the margin of the 0 dB and ±3 dB pairs at tt (decide2_mv of the -3 dB pair in
every case). It is the drawn revision's figure from the det bench
(``signoff sim signoff/orgbal.toml det --corner tt``), scaled by r and by the
conversion's rise with amplitude (c grows as A to the power 0.78 near 50 mV,
section 9.2). Sigma is the kit formula for the rectifier pair with 0.25 mV
for the bleed sinks (0.14 mV for the larger sink of the 25 um2 case) and
0.37 mV for the comparator (section 9.3). The rectifier area of the larger
taps is what the extra load buys at r = 0.767. The gains are from an ac deck
on the extracted core with the extra tap capacitance on both outputs and twice
as much again on OUTN to keep the phase (hand-run through ``signoff sim``
with a configuration of the two corners), at 2.7 and 3.8 GHz.

========================  =======  ======  =======  ========  =======  ==============  ==============
Case                      L (fF)   r       WL       Least Δ   Δ/σ      ss_hot (dB)     ff, 85 C,
                                           (um2)    (mV)               2.7, 3.8 GHz    1.62 V, low
========================  =======  ======  =======  ========  =======  ==============  ==============
Drawn revision            152.7    0.767   20       2.34      1.90     13.81, 12.61    12.91, 11.76
Same load, 25 um2         152.7    0.696   25       1.96      1.78     as drawn        as drawn
Same load, 12.5 um2       152.7    0.85    12.5     2.80      1.84     as drawn        as drawn
Through switch (9.4)      155      0.78    20       2.41      1.95     as drawn        as drawn
Tap +25 fF                178      0.767   25.5     2.34      2.10     13.55, 12.21    12.66, 11.38
Tap +50 fF                203      0.767   31       2.34      2.28     13.29, 11.82    12.41, 11.00
Tap +100 fF               253      0.767   42       2.34      2.57     12.73, 11.04    11.87, 10.25
========================  =======  ======  =======  ========  =======  ==============  ==============

Each 25 fF of tap costs 0.25 dB at 2.7 GHz and 0.38 dB at 3.8 GHz, so the
worst crossing keeps 12.5 dB at 2.7 GHz only up to about 40 fF more, where
Δ/σ reaches about 2.2, and 3.8 GHz falls further under the 12 dB that the
other band needs. The 3.3 sigma of the target would need 0.71 mV of sigma at
the drawn 2.34 mV. With the comparator and the bleed sinks as drawn that is a
rectifier pair of about 90 um2, and some 470 fF of tap. Within the 160 fF of
the tap budget, the levers of the divider and the detector are worth a few
percent each (sections 9.2 to 9.4), and the target is out of reach in this
architecture. The offset bench's draw
of the sign-off run gives 1.36 mV of sigma (section 9.3), on which the drawn
revision decides by 1.72 sigma.

9.2 Conversion
--------------

The conversion is the change of the comparator input over the change of the
gate amplitude for a 1.5 dB step. It was taken with an ideal tone on one
detector's gate, the bleed bias held at its operating point and the
comparator as load (hand-run). The table splits the gap to the weak-inversion
limit I1(x)/I0(x), x = A/(n·UT), into factors, each measured by removing its
cause alone.

==========================================  =========  =========  ===========  ===========
Cause                                       tt, 48 mV  tt, 60 mV  ss_hot, 48   ss_hot, 60
==========================================  =========  =========  ===========  ===========
Limit with n = 1.4                          0.550      0.633      0.484        0.567
Step across 1.5 dB against the local slope  0.943      0.951      0.938        0.945
Slope factor of the kit (1.45, 1.46)        0.975      0.978      0.967        0.971
Inversion level at 3.3 uA (local n 1.67)    0.870      0.886      0.888        0.899
Drain and gate capacitance nonlinearity     0.990      0.990      0.989        0.989
Bleed output conductance                    0.998      0.998      0.998        0.999
Tone copy on HOLD (5.7 to 6.3%)             0.901      0.907      0.889        0.894
Result                                      0.392      0.467      0.343        0.413
==========================================  =========  =========  ===========  ===========

The limit at the kit's slope factor was found by a DC sweep of the rectifier
at Vbs = 0 (n at about 1 nA). The inversion factor compares the average of
the kit's DC curve over the tone with the ideal exponential, and the tone copy
on HOLD was removed by an ideal series resonator from HOLD to VSS. The
5 kohm and 2 pF low-pass loses nothing at DC. The two large losses are the
inversion level and the tone copy, about 11% and 10%. At W/L = 80 and 3.3 uA
the kit's rectifier sits in moderate inversion, because its local slope rises
to 1.67 near the operating point. Four times the width at the same current
gives 0.547 at 60 mV, and L = 0.15 um gives 0.601, but the first loads the
gate four times and the second raises the kit's Vt sigma 1.42 times and the
detector output by 0.09 V, which leaves the comparator no headroom at
ss_cold. A low-threshold rectifier (n = 1.37) converts 0.540 with a Vt sigma
1.6 times as large. A 1.4 pF hold brings back about a third of the tone copy
(0.471 against 0.465 at 60 mV with the drawn device) and slows the settling by
about 13 ns.

9.3 Offset
----------

The offset was split with a 10 mV source in series with each device's gate in
a copy of the offset bench, times the kit's Vt sigma of that device (hand-run
at tt).

===========================  ===================  ==================  ============
Source                       Offset per 10 mV     Vt sigma (device)   Pair share
===========================  ===================  ==================  ============
Rectifiers, W 40, L 0.5      9.90 mV              0.82 mV             1.15 mV
Bleed sinks, w 4, l 10       3.21 mV              0.55 mV             0.25 mV
Load trim                    0.014 mV             2.4 mV              0.005 mV
Gate bias (VBD, Rb)          9.90 mV              common              0
Comparator                                                            0.37 mV
Total                                                                 1.23 mV
===========================  ===================  ==================  ============

The gate bias adds nothing, because no DC current flows in the bias
resistors and VBD is common to both detectors, and the MIM capacitors add
under 0.01 mV. The offset bench gives 1.36 mV of sigma and 0.38 mV for the
comparator alone (``signoff sim signoff/orgbal.toml offset --corner tt
--samples 30``, the draw of the sign-off run) against 1.23 mV from the split.
Thirty samples fix a sigma to about 13%, and a hand-run of 30 rectifier pairs
of 20 um2 gave 1.48 mV against the kit formula's 1.16 mV, so both draws lie
within that spread of the split. The rectifiers are 87% of the variance, so a
bleed sink of 2.8 times the area (0.14 mV) and a comparator of twice the area
(0.26 mV) together lower sigma by 2%.

9.4 Attempts
------------

Each lever was tried as a recorded attempt. The figures are at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Figures
     - Result
   * - 1: through switch behind a DC block. The tap feeds a DC block into a
       node at VSS, Ca is shorted by an nfet in the through state, a second
       DC block feeds the gate, and Cb is switched at the VSS node. Ca and Cb
       are sized so that the node sees one capacitance in both states, which
       holds the load with no Ccomp.
     - A switch at VBD is out of reach: an nfet with its body on its source
       gives 282 ohm at tt and 5.6 kohm at ss_cold for 10 um (low threshold,
       Vgs = VDD − VBD), a low-threshold pfet 1.0 to 1.25 kohm. At VSS a
       standard nfet gives 1.06 kohm·um at ss_hot. Solved for equal loads and
       the 0.841 step over the two DC blocks and the switch width (12 cases,
       hand-run): r = 0.64 at 113 fF to 0.80 at 163 fF, r²·Cg/L between 0.39
       and 0.46 against 0.43 for the drawn divider.
     - No gain. The second DC block, the switch channel (1.3 fF/um) and the
       bottom plates of the large capacitors (12.4 aF/um2 of metal3) take
       what Ccomp took.
   * - 2: rectifier of 25 um2 (W 50, L 0.5), 1.4 pF hold, bleed sink w 7.5
       l 15, load trim w 3.5, divider solved again for 152.7 fF
     - Gate side 128 fF in both modes, r = 0.696 (hand-run). On the drawn
       divider: decide2_mv 2.43 at 0 dB and 2.31 at -3 dB, offset 1.22 mV
       sigma over 30 samples (``signoff sim ... det`` and ``offset`` on the
       variant)
     - No gain: Δ/σ 1.78 by the split against 1.90 drawn
   * - 3: 1.4 pF hold and bleed sink w 7.5 l 15 on the drawn rectifier,
       divider solved again (Ca 13.3, Cb 6.98, Ccomp 4.95 um)
     - r = 0.754. decide1_mv and decide2_mv -2.85 and 3.09 at 0 dB, -2.12 at
       -3 dB, mv_per_db 1.98 (tt) and 1.56 (ss_hot); settling 252 and
       162 ns; offset 1.35 mV sigma (``signoff sim signoff/orgbal.toml det
       --corner tt,ss_hot`` and ``offset --samples 30`` on the variant)
     - No gain. The 0 dB pair gains 4%, the -3 dB pair loses 10%
   * - 4: larger tap with Cbal raised to hold the phase
     - Table of section 9.1
     - Δ/σ 2.1 at the 12.5 dB of the worst crossing, 3.8 GHz at 11.15 dB
   * - 5: conversion levers on the rectifier (hold, bleed, W and L, low
       threshold, hand-run)
     - Section 9.2: at most +1.3% within the gate budget
     - No gain within the gate budget

9.5 Choice
----------

The drawn revision is kept. Every lever inside the 160 fF tap budget moves
the least Δ/σ by less than 5%, and the target needs 70% more. detect_pass_mismatch
and detect_low_mismatch stay in ``signoff/pending`` with the best figure of
the sign-off run. A margin of 3.3 sigma needs a change of the architecture,
which the plan must first be reviewed for. Two ways were sized by hand.

- Offset storage. With both detector gates muted, the pedestal difference of
  the pair is the offset alone, because the rectifiers' Vt mismatch adds to
  HOLD whatever the amplitude. Series capacitors at the comparator inputs,
  reset to one level in a mute step at the start of Settle A, store it, and
  leave the comparator's 0.37 mV. The mute needs a low-resistance shunt on a
  node at VSS, which the divider of attempt 1 provides. A mute ratio of 0.1
  leaves a shift of the window edges under 0.05 dB. With 10 pF series
  capacitors against about 3 pF of comparator input, the decision reaches
  the comparator at 0.77 of its size, and the least Δ/σ at tt would be about
  4.7.
- Gain ahead of the detectors. A common-source stage of gain 3 per path
  raises the gate amplitude and the conversion (near 0.8), and a gain
  mismatch of 1% between the paths is 0.09 dB against the 1.5 dB window. It
  loads each tap with its own input and draws current in test mode.

9.6 Figures of the revision
---------------------------

The circuits of the drawn revision are kept, so every figure below is of the
drawn revision with the benches of this revision (a 19 ps maximum step in the
det and system benches, section 2.8). The det bench (``signoff sim
signoff/orgbal.toml det --corner tt,ss_hot,ss_cold,ff_cold --samples 0``)
gives the decisions that set the margin of each pair, the deciding voltage per
dB at the window edges (mv_per_db at the 0 dB pair), and the worst settling
after DET_EN and after the attenuator change over the three pairs.

=========  ============  ==========  ==========  ========  =========  ==============  =========
Corner     0 dB (mV)     +3 dB (mV)  -3 dB (mV)  mV/dB     Least      Settling (ns)   Kick
                                                           (mV)                       (mV)
=========  ============  ==========  ==========  ========  =========  ==============  =========
tt         -2.75, 2.94   4.51        -2.34       1.90      2.34       285, 182        0.34
ss_hot     -2.00, 2.46   4.31        -1.99       1.49      1.99       255, 186        0.27
ss_cold    -3.57, 3.29   4.76        -2.96       2.29      2.96       312, 192        0.51
ff_cold    -2.66, 3.44   5.41        -2.36       2.03      2.36       263, 161        0.37
=========  ============  ==========  ==========  ========  =========  ==============  =========

Every pair returns its code at every corner, and the settling stays inside
the 362 ns after DET_EN and the 212 ns after the attenuator change. The offset
bench gives 1.36 mV of sigma over its 30 samples at tt with a mean of
0.19 mV, 4.1 mV at 3 sigma against the 6 mV limit, of which the comparator
alone gives 0.38 mV of sigma (section 9.3).

The whole circuit at -20 dBm (system bench, sign-off run of ``.ci/run`` on a
clean clone) returns PASS at every corner and in all 16 samples of
system_pass_mismatch. The table gives the two decisions and the tap ratio in
normal mode and its shift when test mode starts.

=========  =============  =============  ======================  ==============
Corner     Decide 1 (mV)  Decide 2 (mV)  Tap ratio, normal (dB)  Shift (dB)
=========  =============  =============  ======================  ==============
tt         -5.29          +4.19          -0.17                   +0.016
ss_hot     -3.35          +2.74          -0.13                   +0.018
ss_cold    -6.51          +5.60          -0.11                   -0.008
ff_cold    -4.62          +5.50          +0.09                   +0.035
=========  =============  =============  ======================  ==============

The least decision over the corners is 2.74 mV at ss_hot, against the 4 mV
target. Under mismatch the least decisions are 2.46 mV at tt (sample 1,
Decide 1) and 0.58 mV at ss_hot (sample 1, Decide 1, tap ratio -0.07 dB).
Decide 1 at ss_hot is -3.35 mV without mismatch, so the offset of that sample
takes it within 0.6 mV of HIGH. That is TR-1 on the sign-off draw, and it
stays open with the det mismatch rows.

9.7 CPU time
------------

The whole CI run (``.ci/run`` on a clean clone of main, empty HOME, 8 cores)
took 89 minutes (5341 s), of which the specification rows of
signoff/orgbal.toml took 5257 s. It ended SIGNOFF OPEN for orgbal, with only
detect_pass_mismatch and detect_low_mismatch open, and SIGNOFF PASS for
orgbal_core. The drawn revision's run took 26 minutes with the same benches
but for the 8 system samples at ss_hot and the 19 ps step. On this machine a
det run took 240 to 290 s with eight in parallel (the same deck with 19 ps
and 20 ps took 251 s and 238 s of user time, run side by side with CI), against
73 s of CPU measured for the drawn revision, and a system run about 9 minutes.
The det bench's 102 runs took about 60 minutes of the 89. The 19 ps step costs
5% and the ss_hot samples of system_pass_mismatch about 8 minutes, so most of
the rise comes from the machine, and CI misses the 30 minutes that it aims at
(``signoff/pending``, ci_time).

10 Tap amplifier revision
=========================

A tap amplifier now sits between each balun output and its divider, so the
detector sees about three times the tap amplitude while the tap carries only
the amplifier's input. Section 9 showed that a divider and a gate-driven
rectifier on the tap could not decide with margin at a load that the gain
allows, because the margin grew only as the root of the tap load. With the
amplifier the margin comes from gm and the load behind it instead. balun_core
was re-tuned and redrawn for the lighter load (section 11), and bias_mirror,
which now biases the amplifiers, was redrawn (section 12).

Unless a paragraph names another run, the figures of this section come from
the sign-off run ``signoff run signoff/orgbal.toml`` (which ended SIGNOFF
PASS), with balun_core and bias_mirror extracted and the self-test blocks as
schematics.
Figures called hand-run come from short plain-ngspice decks with the kit's
models at the corner, ``ngbehavior=hsa`` and one thread. They are not kept.

10.1 Tap amplifier
------------------

Each amplifier is a cascoded common-source stage. The tap drives the gate of
the input device through a MIM coupling capacitor, and the gate is biased
from VTB through 28 kohm. The input device's source is fed by a current
source and held at RF ground by 5 pF, so its current, and with it gm, is set
by the mirror. The kit gives nfet_01v8 a threshold mismatch and no current
factor mismatch, so a threshold step of the input device moves its source
node and leaves gm alone. The cascode gate (VCAS) is at VSS in normal mode,
which stops the stage, while the input gate stays at VTB in both modes. The
table gives the sizes and their reasons.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Size
     - Reason
   * - Cc
     - MIM 11.8 um square (285 fF)
     - In series with about 77 fF of gate side, 61 fF at the tap plus 3 fF
       of wiring, under the 65 fF of the tap budget
   * - Rg
     - res_high_po 0.35 x 30 um (28 kohm)
     - 44 times the gate reactance at 2.5 GHz
   * - Min
     - 12 x 4 um, L = 0.15 um, 0.90 mA
     - 18.7 uA/um, where gm over gate capacitance is highest for the
       headroom that the load leaves at ss_cold
   * - Mcs
     - 36 x 10 um, L = 0.5 um
     - 36 times the 25 uA feed. 180 um2 keeps the current mismatch of the
       pair near 0.7%, which is 0.5% of gm
   * - Cs
     - MIM 50 um square (5 pF)
     - The source moves by 10% of the gate at 2.5 GHz, in quadrature, which
       costs 1% of the gain
   * - Mc
     - 6 x 4 um, L = 0.15 um
     - Narrow, so that its drain adds little to the output node
   * - RL
     - res_high_po 5.73 x 14 um (860 ohm)
     - 0.23% matching at 80 um2. res_generic_po, which the plan named, needs
       about 2700 um2 for the same matching, and that area's substrate
       capacitance would be twice the whole output load

The bias comes from bias_mirror, not from a local mirror, so that one set of
replicas sets both amplifiers and the two paths differ only by their own
devices. Two always-on 25 uA feeds from the balun's pfet mirror make VTB (an
input-device replica on Rs) and VCS (a second input replica over a 10 um
finger of the current source). The second replica puts the current source's
replica at the amplifier's own source voltage, so the 36:1 ratio holds at
0.2 V of drain voltage. A 50 uA feed from the self-test reference makes VCAS
(a cascode replica on Rx) in test mode only. The table gives the amplifier's
operating point at each corner (hand-run, test mode, the self-test level with
its bias).

=========  ==========  =========  =========  ===========  ========  ==========
Corner     Current     Source     Cascode    Output DC    VCAS      gm
           (mA)        S (V)      source     (V)          (V)       (mS)
                                  X (V)
=========  ==========  =========  =========  ===========  ========  ==========
tt         0.90        0.192      0.426      1.022        1.379     9.88
ss_hot     0.89        0.165      0.368      0.943        1.341     8.49
ss_cold    0.87        0.208      0.420      0.794        1.445     10.46
ff_cold    0.97        0.160      0.402      1.330        1.279     11.42
=========  ==========  =========  =========  ===========  ========  ==========

The current source keeps 44 mV above its saturation voltage at ss_hot, the
input device 58 mV, and the cascode 0.25 V for the output swing at ss_cold.
The replicas of the input device and the cascode use 1.34 um and 1.28 um
fingers, which the kit models in another bin than the amplifier's 4 um
fingers, so S sits 21 to 33 mV above the drop across Rs. The operating points
above include that offset.

10.2 Gain, load and compression
-------------------------------

With the coupling capacitor in series with the gate, the output current is
2*pi*fT*C_tap times the tap voltage, so the gain into the output load C_L is
at most (C_tap/C_L)*(fT/f). The table sets the hand figures beside simulation
at tt and ss_hot (hand-run, one amplifier with its divider and detector, tap
driven by an ideal source). fT is gm over the gate side of the coupling
divider, and the hand gain uses the simulated output admittance.

==========================================  =========  =========  =========  =========
Quantity                                    tt, hand   tt, sim    ss_hot,    ss_hot,
                                                                  hand       sim
==========================================  =========  =========  =========  =========
Gate side of the coupling divider (fF)      74         77         74         76
Tap input, test mode (fF)                   61.7       63.8       60.2       61.4
fT from the operating point (GHz)           20.4                  17.8
Output load C_L, through state (fF)                    104.7                 97.8
Output resistance (ohm)                                774                   693
Bound (C_tap/C_L)*(fT/f)                    4.74                  4.25
Gain to the output, operating-point gm      3.72       3.18       3.09       2.54
Gain to the output, AC transconductance     3.13       3.18       2.52       2.54
Gain at 63 mV over 10 mV (dB)               -0.16      -0.20      -0.12      -0.40
Gain at 100 mV over 10 mV (dB)              -0.43      -0.65      -0.30      -0.90
==========================================  =========  =========  =========  =========

The hand gate side is 1.44 fF/um of gate (an AC run of the bare device,
overlap and fringe included), 3 fF of wiring and 2 fF of Rg. With gm from the
operating point the hand gain reads 17% high at tt and 22% at ss_hot. The
transconductance that an AC run measures at 2.5 GHz (drain current over vgs)
is 8.3 mS against 9.9 mS at tt, and with it the hand gain lands within 2%.
The stage reaches 67% of its bound at tt and 60% at ss_hot. The rest goes to
that lower transconductance and to the load resistance, which holds the
output impedance to 79% of 1/(2*pi*f*C_L) at tt. The compression follows the
fixed source current. A large swing lowers the average overdrive, which must
still carry the fixed current, so the gain falls as sqrt(1 - A^2/(2*Vov^2))
with Vov = 2/(gm/Id), 0.18 V at tt and 0.21 V at ss_hot. That holds at tt and
63 mV and reads 0.2 to 0.6 dB low elsewhere, where the moderate-inversion law
departs from the square law. Compression acts on both paths alike at the
0 dB pair, and its difference at the window edges is in the edges record
(section 10.6).

10.3 Divider and detector
-------------------------

The tap amplifier drives the divider, so the divider's input capacitance is
the amplifier's load and every fF of it costs gain. The amplitude at the gate
per unit of amplifier current is r/C_L, where r is the through ratio. With the
load trim of the compensating capacitor counted, r/C_L is flat within 5% from
r = 0.6 to 0.7 and falls above, so r is near 0.69. The gate side no longer
carries the rectifier's load trim of the margin revision, because the
amplifier isolates the tap from the detector's bias state. Ccomp holds the
amplifier's load equal in both states to 0.5 fF at tt (104.7 fF through and
105.2 fF attenuated), so the step is set by the capacitors alone.

The rectifier is 12 um2 (24 um by 0.5 um). A hand-run AC of the biased device
gives 5 fF per um2 of gate against its source, so each um2 adds about 3.4 fF
to the amplifier's load through the divider. With 16 um2 the offset sigma fell
from 1.6 to 1.4 mV (30 seeds of a hand-run pair deck), but mv_per_db at ss_hot
fell from 5.7 to 4.6, under the target of 5, so 12 um2 was kept. The bleed is
8 uA per detector. Half of that gave 8% more deciding voltage at ss_hot but
settled 40% slower, and 12 uA settled only 10% faster for 5% less. The bleed
sinks are 32 by 8 um, so their share of the offset is near 0.1 mV each and
they stay saturated down to 0.12 V.

VBD is now one rectifier Vgs above the drop across Roff: 40 uA feeds Roff in
series with a diode-connected replica of five rectifiers at the bleed density.
An idle HOLD then sits near the 0.2 V across Roff at every corner (0.19 to
0.22 V), and a tone lifts it by about its amplitude less n*UT*ln(I0(A/(n*UT))).
The self-test reference was raised from 10 uA to 50 uA, because its diode had
to charge about 1 pF of feed gates, which delayed VBD and VCAS by 40 ns.

The table gives the tap load and the step of the divider at each corner
(hand-run AC of the self-test level with its bias, without the mixer quad).

=========  ===========  ===========  ============  ==============  ===========
Corner     Tap, normal  Tap, test    Tap, test at  Gate over tap,  Step (dB)
           (fF)         (fF)         3.5 GHz (fF)  through
=========  ===========  ===========  ============  ==============  ===========
tt         61.4         64.1         63.6          2.11            -1.530
ss_hot     58.7         61.7         61.3          1.62            -1.377
ss_cold    63.1         66.0         65.5          2.32            -1.638
ff_cold    60.4         62.4         62.0          2.08            -1.379
=========  ===========  ===========  ============  ==============  ===========

The tap load changes by 2.0 to 3.0 fF when test mode starts, mostly from the
Miller capacitance that the running stage adds. The step spreads by 0.26 dB
over the corners because the MIM capacitors move by up to 13% with their
corner while the rectifier's gate capacitance does not. Section 10.6 gives the
window edges that follow.

10.4 Offset
-----------

The offset at the comparator has four shares: the threshold mismatch of the
two rectifiers, the bleed sinks, the gain mismatch of the two amplifier paths
times the detector's response to its amplitude, and the comparator. The table
gives them. The first two come from 30 seeds of a hand-run pair deck with no
tone, the amplifier share from the same seeds with 63 mV tones (the sample by
sample difference), and the comparator share from compos_mv of the offset
bench.

=======================================  =================  ===================
Share                                    Sigma (mV)         Kit formula (mV)
=======================================  =================  ===================
Rectifiers and bleed sinks               1.51               1.38
Amplifier gain mismatch at 63 mV         0.41               0.44
Comparator                               0.36 to 0.53
Offset bench, 30 samples at tt           1.36 to 1.50
=======================================  =================  ===================

The formula figure for the amplifiers takes the current mismatch of the two
current sources (0.5% of gm), the load resistors (0.33% of the ratio, reduced
to 0.13% because the output pole carries 62% of the load), and the coupling
capacitors (0.04%), for a path ratio of 0.55% (0.05 dB) against the 0.1 dB of
the budget. On the draw of the sign-off run (``signoff run
signoff/orgbal.toml``, bias_mirror extracted) the offset bench gives 1.50 mV
of sigma and a mean of +0.61 mV over the 30 samples at tt, of which the
comparator gives 0.53 mV, so -3.89 to +5.11 mV at 3 sigma against the 6 mV of
the row, and just inside the 1.5 mV sigma of the target. Before bias_mirror
was redrawn, the same bench on other draws (``signoff sim`` on a copy of
signoff/orgbal.toml without the bias_mirror layout, ``offset --corner
tt,ss_hot,ss_cold,ff_cold``, 30 samples at each corner) gave 1.36, 1.36, 1.33
and 1.43 mV, with 0.36 mV from the comparator at tt. Thirty samples fix a
sigma to about 13%, so the two draws agree.

10.5 Figures of the revision
----------------------------

The table gives the det bench at each corner: the decisions that set the
margin of each pair, the deciding voltage per dB at the window edges, the
highest comparator input common mode, the settling after DET_EN and after the
attenuator change, and the largest change between firings.

=========  ===============  ==========  ==========  =======  ======  ============  =======
Corner     0 dB (mV)        +3 dB (mV)  -3 dB (mV)  mV/dB    CM      Settling      Kick
                                                             (mV)    (ns)          (mV)
=========  ===============  ==========  ==========  =======  ======  ============  =======
tt         -15.20, +17.21   +14.32      -9.00       10.80    291     270, 194      1.00
ss_hot     -8.29, +9.57     +10.44      -6.02       5.96     231     248, 173      0.48
ss_cold    -20.06, +22.07   +12.47      -9.42       14.04    313     310, 196      1.87
ff_cold    -14.62, +17.51   +18.11      -10.79      10.71    269     221, 181      1.03
=========  ===============  ==========  ==========  =======  ======  ============  =======

Every pair returns its code at every corner. The least decision is the -3 dB
pair at Decide 2 at every corner, 6.02 mV at ss_hot. Against the 1.50 mV of
offset sigma of the sign-off draw that is 6.0 sigma at tt and 4.0 sigma at
ss_hot, against targets of 5 and 4. The deciding voltage per dB meets its targets of 6 at tt and 5 at
ss_hot. The change between firings reaches 1.87 mV in the far decisions (the
+3 dB pair's Decide 2 at 65 mV), and stays at 0.5 mV or under in the
decisions within 10 mV of zero.

The 30 mismatch samples of each det row at tt all return their code in the
sign-off run. The -3 dB pair's Decide 2 has a mean of -9.56 mV and a sigma of
1.58 mV, its least sample -5.40 mV, so the weakest decision sits 6.0 sigma
from zero. On the schematic before bias_mirror was redrawn (``signoff sim
signoff/orgbal.toml det --corner tt --schematic``, another draw) every sample
returned its code too, with -8.49 mV of mean and 1.47 mV of sigma there. In
the 16 samples of system_pass_mismatch every sample returns PASS, and the
least decision is 8.76 mV (ss_hot, Decide 2).

The table gives the system bench at -20 dBm at each corner.

=========  ======  =============  =============  ========  =================  ============
Corner     Code    Decide 1 (mV)  Decide 2 (mV)  CM (mV)   Tap ratio, normal  Shift (dB)
                                                           (dB)
=========  ======  =============  =============  ========  =================  ============
tt         1       -30.05         +24.91         314       -0.149             +0.006
ss_hot     1       -15.02         +11.97         236       -0.150             +0.004
ss_cold    1       -38.91         +34.86         348       -0.044             -0.007
ff_cold    1       -25.49         +26.73         290       +0.041             +0.017
=========  ======  =============  =============  ========  =================  ============

The least whole-circuit decision is 11.97 mV at ss_hot, against the 8 mV
target. The tap ratio moves by 0.017 dB at most when test mode starts, against
0.05 dB. The comparator input common mode is highest in the whole circuit at
ss_cold (348 mV), under the 0.37 V limit of the comparator's overdrive.

The supply current added in test mode is 2.13 mA at tt and 2.08 to 2.12 mA at
the other corners (idd_test), against the 6 mA budget, and the normal-mode
current is 11.04 mA at tt (idd), against 12 mA aimed at.

The model bench's die now holds the tap amplifiers, off as in normal mode,
with the dividers and detectors behind them, so their input is inside the
fitted output admittances. The model's gain at 2.5 GHz lies -0.035 to
-0.077 dB from the transistors' at the four corners (model bench).

10.6 Window edges
-----------------

``make edges`` steps the A tap against the B tap across both edges of the
PASS window at every corner, without mismatch, and finds the tap ratio at
which each decision flips (doc/edges.rst). The table gives the edges with a
63 mV B tone, as in the det rows, and with 100 mV, about the tap amplitude of
the whole circuit at -20 dBm.

=========  ==================  ====================  ==========================
Corner     Edges at 63 mV      Edges at 100 mV       Step of the divider (dB)
           (dB)                (dB)
=========  ==================  ====================  ==========================
tt         +1.79, -1.70        beyond +2.11, -1.89   -1.53
ss_hot     +1.60, -1.54        +1.85, -1.70          -1.38
ss_cold    +2.06, -1.86        beyond +2.11, -1.89   -1.64
ff_cold    +1.58, -1.58        +1.91, -1.77          -1.38
=========  ==================  ====================  ==========================

The target of 0.2 dB from +-1.5 dB is met at ss_hot and ff_cold at 63 mV and
missed at tt (0.29 dB) and ss_cold (0.56 dB), and at every corner at 100 mV.
Two causes were found. The step itself spreads from -1.38 to -1.64 dB with the
MIM corner (section 10.3). The larger part is the tap amplifier. At an edge
the two detectors see equal gate amplitudes, but the amplifier of the larger
tap carries 1.5 dB more signal, so it compresses more and, because the
common-source stage flattens its positive peaks by its second harmonic (about
7% at 63 mV and tt), the positive-peak detector behind it reads less. Both
push each edge outward, by 0.1 to 0.4 dB at 63 mV and by 0.3 to more than
0.6 dB at 100 mV, most at ss_cold, where the gain and the input swing are
largest. A linear stand-in for the amplifier in the same deck puts the edges
at +1.66 and -1.65 dB at ss_cold, which is the step alone (hand-run pair
deck). The window is therefore closest to +-1.5 dB at the det level (63 mV
at the taps, about -24 dBm at the pin), and at -20 dBm it widens to about
+-1.9 to +-2.1 dB. The amplifier's share would go if the attenuation came
ahead of the amplifiers, so that both saw the same amplitude at an edge.
That changes the architecture, so it is left to the review of the next plan,
and the target stays in ``signoff/pending``.

10.7 Sequencer
--------------

The settle counts of orgbal_seq stay at 28 and 16 cycles, because the new
channel settles no faster than the old one. The det bench's settling to
within 0.2 mV of the value at the first firing is at most 310 ns after DET_EN
(ss_cold, -3 dB pair) against the 362 ns that Settle A leaves, and at most
196 ns after the attenuator change (ss_cold) against the 212 ns of Settle B.
At the crossings the same figures reach 307 ns and 202 ns (doc/crossings.rst).
The tap amplifiers and their bias are settled within about 60 ns of DET_EN.
What remains is the approach of each hold node, whose bleed of 8 uA charges
about 4 pF of hold capacitor, output capacitor and comparator input. Three
cycles could come off Settle A, which would shorten each det and system run
by 4%, and none off Settle B, so the signed-off sequencer, its flow and its
benches were left as they are.

10.8 CPU time
-------------

The table gives the CPU time of one run of each bench at tt (user time of
``signoff sim signoff/orgbal.toml BENCH --corner tt --samples 0 -j 1``), and
the number of runs that the sign-off run makes of it.

=========  ==================  ===========================================
Bench      CPU per run (s)     Runs in the sign-off run
=========  ==================  ===========================================
ac         5.5                 34 (4 corners, 30 samples)
noise      6.5                 4
idd        23.0                1
idd_test   37.4                1
stab       5.3                 4
main       18.7                4
ac_pchoke  5.3                 4
model      8.9                 4
offset     75.9                34 (4 corners, 30 samples)
det        91.4                102 (12 at the corners, 90 samples)
system     142.9               20 (4 corners, 16 samples)
=========  ==================  ===========================================

The det and system runs were timed two at a time on an otherwise idle
machine, the others one at a time. The sign-off run of signoff/orgbal.toml
took 36.5 minutes on 8 cores and 276 minutes of CPU, of which its spec check
took 2171 s. The whole CI run (``.ci/run`` on a clean clone of main, empty
HOME, 8 cores) took 34.1 minutes and 255 minutes of CPU, of which the spec
check of signoff/orgbal.toml took 1994 s, and ended SIGNOFF PASS for both
configurations. CI therefore misses the 30 minutes that it aims at
(``signoff/pending``, ci_time) and stays well inside the 120 minutes past
which nothing lands. The
det and system benches take about 80% of that CPU time. A 19 ps step in the
offset bench's tone settle (10 ps today) and det and system runs cut at
950 ns would save about 9%, which would not reach 30 minutes, so neither was
made. The offset bench now
takes 76 s against 33 s in the margin revision, because its tone settle
carries the two tap amplifiers with their 5 pF source capacitors.

10.9 Design failures
--------------------

Each failure met while the tap amplifier channel was built is listed with its
cause and its fix. The figures are from hand-run decks of the self-test level
at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Gain 1.17 at tt instead of 1.73 with the first bias
     - The cascode gate hung on its replica diode, about 3 kohm at 2.5 GHz,
       so the cascode did not hold its source
     - MIM decoupling on VCAS and on VTB
   * - Amplifier current 10 to 15% under the mirror ratio, and lower still
       at ss_hot once the source node was lowered to 0.12 V
     - The current-source replica sat at its own gate voltage (0.7 V) while
       the current source saw 0.12 to 0.19 V, and at ss_hot its saturation
       voltage (0.12 V) reached the source node, so gm followed the input
       device's threshold again
     - Rs raised so the source node sits at 0.16 to 0.21 V, and the replica
       placed under a second input-device replica, so it sees the
       amplifier's own drain voltage
   * - VBD and VCAS 40 ns late after DET_EN, and settling 260 ns at tt
     - The 10 uA self-test reference charged about 1 pF of feed gates
     - 50 uA reference
   * - Tap load 69.8 fF at tt with a 14 x 5 um input device
     - The gate side of 111 fF needed a 162 fF coupling capacitor for the
       gain
     - 12 x 4 um at a higher density (19 uA/um), coupling capacitor 285 fF,
       64.1 fF at the tap
   * - 3.2 mV per dB at ss_hot with the first channel
     - 140 fF on the amplifier's output: a 20 um2 rectifier, a 40 um cascode,
       a 2.6 pF source capacitor and a divider at r = 0.74
     - 12 um2 rectifier, r near 0.69, 24 um cascode, 5 pF source capacitor,
       RL 860 ohm; 5.96 mV per dB
   * - Step of the divider -1.40 dB at tt, with 3.3 fF more load in the
       attenuated state
     - Cb and Ccomp sized for the gate side estimated by hand
     - Cb 4.9 um and Ccomp 3.2 um square; -1.53 dB and 0.5 fF
   * - Offset sigma 1.6 mV over 30 seeds, over the 1.5 mV target
     - The 64 um2 bleed sinks at W/L 4 added about 0.5 mV for the pair
     - Bleed sinks of 32 x 8 um; 1.36 mV on the offset bench
   * - ``make hand`` stopped with an unknown subcircuit
     - The hand check's netlist list lacked tap_amp
     - tap_amp added to the list in orgbal/handcheck.py

11 Balun core for the tap amplifier load
========================================

In the tap amplifier revision each balun output drives a tap amplifier
instead of a divider and a gate-driven rectifier. The load per output falls
from 152 fF to the amplifier's input, a MIM coupling capacitor in series with
an nfet gate of 40 to 65 fF in both modes. balun_core was re-tuned for that
load and redrawn, with a plain 55 fF capacitor standing for the amplifier's
input beside the mixer quad, before the amplifier's subcircuit was joined.
The core bench (``benches/core.sp``) now loads each output with the tap
amplifier itself, and section 10 gives the figures of the joined circuit.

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

11.1 Sizes
----------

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
       the kit bins its models by finger width (section 11.2). Contacting both
       ends cuts M2's gate resistance from 17.7 to 5.5 ohm at tt
   * - Cc
     - MIM 48 um square (4.6 pF)
     - Raises k from about 0.90 to 0.92, which centres the gain balance over
       the corners once the light tap load lets OUTP rise more than OUTN
       (section 11.3)
   * - Cbal
     - MIM 10.4 um square (0.22 pF)
     - Centres the phase error over the corners and between the extracted
       core with and without its estimated gate resistance (section 11.4)

11.2 Gate contacts and finger width
-----------------------------------

Below L = 0.26 um the kit's generator contacts each finger at one end, so
a third of the finger's poly is in series with its gate. Narrower fingers at
the same total width were weighed first, against the model bins.

11.2.1 Model bins
~~~~~~~~~~~~~~~~~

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

11.2.2 Attempts with narrow fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

11.2.3 Both ends contacted
~~~~~~~~~~~~~~~~~~~~~~~~~~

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
width, keep the bin of the replica and the drawn source path (section 11.7),
and keep the row length, so the area grows only by Cc. Narrower fingers
would double the row length.

11.3 Gain balance
-----------------

With 55 fF of tap and the drawn revision's Cc, the imbalance sat between
+0.13 dB (tt) and +0.35 dB (ff_cold) at the four corners and at +0.48 dB at
ff, 85 C, 1.62 V with passives low, flat over the band, so the gains
themselves were out of balance. The lighter load lets OUTP rise more than
OUTN, because OUTP's pole sits on R1. Hand-run decks with Cc at 42.4, 44,
45.5, 47 and 49 um moved the imbalance by about -0.04 dB per um of side at
every corner, with the noise figure 0.05 dB lower and S11 at ff_cold 0.1 dB
higher at 49 um. Cc of 48 um centres the four corners.

11.4 Cbal
---------

Cbal was swept from 9.75 to 10.75 um in steps of 0.25 um at the four corners
and at ff, 85 C, 1.62 V with passives low, each on the extracted core and on
the same core with its estimated gate resistances in series with the gates
(section 11.6). The kit's models carry no gate resistance, and the estimate
moves the phase error by -1.2 to -2.0 degrees. M1's 59 ohm lowers it by about
3 degrees, and M2's 5.5 ohm raises it by about 2 degrees. 10.4 um centres the
phase between the two views, with every phase within 2.3 degrees over 2.3 to
2.7 GHz and within 3.2 degrees over 3.3 to 3.8 GHz in both. The drawn
revision with this load gives +7.6 degrees at tt.

The architecture (section 2) expects about 0.16 pF. A sweep on the
drawn revision's extraction centred near 9 to 9.25 um (0.17 to 0.18 pF), and
the redraw moved it to 10.4 um. The M2 and M2C rows lost their end dummies,
and the extraction had put the whole junction area of D2 onto the dummy of
M2C on top of the fingers' own shares (179 um2 of D2 junction against 87 um2
drawn). The lighter D2 node lags less, and Cbal makes up the difference.

11.5 Figures
------------

11.5.1 Corners
~~~~~~~~~~~~~~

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

The noise figures with the gate resistance estimate are hand-run (section 11.6).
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

11.5.2 Crossings
~~~~~~~~~~~~~~~~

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

11.5.3 Tap load
~~~~~~~~~~~~~~~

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

11.6 Gate resistance
--------------------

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

11.7 Drawn resistance
---------------------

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

11.8 Layout
-----------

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

11.9 Failures
-------------

Each failure met in this revision is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Narrow M2 fingers move the imbalance by up to 3.4 dB over the corners
     - The kit bins its models by finger width, and M2's replica and M1 use
       5 um fingers (section 11.2.2)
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

11.10 CPU time
--------------

One core bench run at tt takes 1.1 to 1.6 s of user time in ngspice (the
run's own command, three times), and 4.1 s through ``signoff sim
signoff/orgbal_core.toml core --corner tt``, extraction included.

11.11 Joining and open points
-----------------------------

With the 152 fF self-test taps of the margin revision still in the whole
circuit, the new core read -0.44 to -0.94 dB of imbalance and -6.2 to -7.3
degrees of phase at the four corners (``signoff sim signoff/orgbal.toml ac
--corner tt`` and the other corners), so it was joined together with the tap
amplifier. Joined, the tap amplifier's input is 64.1 fF in test mode and
61.4 fF in normal mode at tt (section 10.3), 6 to 9 fF over the stand-in,
which section 11.5.3 prices at about -0.04 dB and -0.7 degrees. The whole
circuit then reads -0.13 to +0.08 dB of imbalance and -1.32 to +1.08 degrees
of phase over the corners (section 10.5), so Cbal was left at 0.22 pF. The
points below stay open.

- S11 over 3.3 to 3.8 GHz is -9.7 dB at ff_cold, against the -10 dB that the
  upper band aims at.
- The imbalance at ff_hot_lv_high is +0.42 dB (+0.50 dB over the upper band),
  outside the +-0.3 dB centring aimed at over the corners.
- The extraction still puts the whole junction area of D1 and RFIN onto the
  end dummies of the M1 rows (50 um2 of D1 against about 25 um2 drawn).
- Narrower M2 fingers would need a replica of the same finger in bias_mirror
  and M1 on the same finger; section 11.2.2 gives what that costs.

12 Bias mirror for the tap amplifier revision
=============================================

bias_mirror now also biases the two tap amplifiers, and its detector gate
bias and bleed bias were resized for the larger detector amplitude.
``layout/bias_mirror.tcl`` draws the schematic ``spice/bias_mirror.spice`` as
it stands, from the kit's Magic generators and the helpers of
``layout/draw.tcl``. No device size was changed for the layout, and every
finger keeps the schematic's finger width, because the kit bins its MOS
models by finger width (section 6.7).

Every figure below names the run that made it. Extracted figures are from the
capacitance-only extraction of ``signoff extract`` and ``signoff sim``, so no
strap resistance is simulated. The strap drops are computed by hand from the
drawn geometry in section 12.4.

12.1 Floorplan
--------------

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

12.2 Matching
-------------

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

12.3 Area
---------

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

12.4 Drawn resistance
---------------------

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
M2's own source path in balun_core drops 0.33 mV at 8.25 mA (section
11.7). With the rail's 0.24 mV, M2r's source
then sits about 0.2 mV higher than M2's, each against its own block's VSS
port, which is about 0.2% of M2's current. The drop between the two blocks'
VSS ports depends on the level above, which is not drawn.

12.5 Extracted against schematic
--------------------------------

12.5.1 Core bench
~~~~~~~~~~~~~~~~~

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

12.5.2 Bias voltages
~~~~~~~~~~~~~~~~~~~~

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

12.6 Verification
-----------------

``signoff run signoff/orgbal_core.toml`` ends ``SIGNOFF PASS``: DRC clean in
KLayout and Magic, LVS matched (36 devices and 11 ports of bias_mirror),
core_gain 14.745 dB at ss_hot, and the replica_source fault of balun_core
caught by LVS. The run took 17 s on 8 cores (28 s of CPU). ``signoff extract
signoff/orgbal_core.toml bias_mirror`` runs the match alone in about 3 s.
``build/layout/balun_core.gds`` was rebuilt with the new ``layout/draw.tcl``
and is identical in every layer to the one built before, and
``doc/balun_core.png`` is unchanged.

12.7 Sizes in the script
------------------------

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

12.8 Failures
-------------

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
   * - VG2 raised by 0.97 mV by M2r's source stubs (computed, section 12.4)
     - 325 uA through two stubs of one via2 each
     - Source plate and a field of 10 via2 cuts, 0.31 mV

12.9 Open points
----------------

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

13 Tap amplifier pair
=====================

Both tap amplifiers are drawn as one cell, ``tap_amp_pair``, so that their
input devices, current sources and load resistors can share one centroid.
``spice/tap_amp_pair.spice`` holds the devices of both amplifiers with the
sizes of ``spice/tap_amp.spice`` and no wiring capacitors, and
``layout/tap_amp_pair.tcl`` draws it from the kit's Magic generators and the
helpers of ``layout/draw.tcl``. The ports are VDD, VSS, INA, INB, OUTA, OUTB,
VTB, VCS and VCAS, in this order. ``spice/tap_amp.spice`` was removed when
the levels took the pair.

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
blocks holds the row tap_pair_ratio on the bench (tap_pair.ratio_db, at
least -0.1 and at most 0.1 dB, at every corner). The tap load of at most
65 fF at tt is a target of the plan, not a row, and its miss stands in
signoff/pending (section 13.9).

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
and 9 ports), and 886.5 fF of wiring; ``signoff run
signoff/orgbal_selftest.toml`` ends SIGNOFF PASS with all four self-test
cells. The extraction holds 140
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
   * - Tap load target of 65 fF missed, three attempts at tt
     - See section 13.6
     - First draw 76.06 fF. Upper p-tap moved off the gate tracks and the
       gate tracks 1.2 um apart: 75.02 fF. Gate tracks 2.0 um apart:
       74.69 fF (74.71 fF in the final cell). Still missed.

13.9 Open points
----------------

- The tap load is 74.7 fF at tt against 65 fF, and the gain at ss_hot is
  2.31 against about 2.5. The schematic's wiring estimates (3 fF at IN, 3 fF
  at the gate, 5 fF at the output) are under the drawn 4.8, about 14 and
  13 to 14 fF. The Min parts and the cascode's stripes (OUT to X 5.8 fF) set
  about half of it, so a layout alone will not close it. A smaller input
  device or Cc, weighed against the gain, is for the schematic.
- A cross-quad of the input device (A B over B A) would shorten each gate
  track from about 25 um to about 10 um, worth perhaps 3 fF at the gate.
- With the pair in the self-test level and the core, IIP3 and model
  benches, the channel sees the extracted loads above, which lower the
  deciding voltage (section 17).

14 Divider layout
=================

Each path has its own ``cap_div``, drawn by ``layout/cap_div.tcl``. The
series and shunt capacitors are equal MIM units of 2.37 um, so that the step
rests on unit counts: Ca is 12 units (153 fF), Cb 4 and Ccomp 2. Every
figure below comes from an extracted netlist unless it says schematic.

14.1 Array
----------

The units stand in nine generated columns of two, each column carrying its
top plate strap over the capacitors and its bottom plate strap on its right.
The columns read C A A A B B A A A from the left: Ca's two halves of six
units flank Cb, so that Ca and Cb share one centroid in x and y, and Ccomp
stands at the end. Top plates of Ca and Cb rise past the capacitors to a
metal5 bus, because a via4 may not land on a plate's contacts. Ca and Ccomp
bottom plates drop to the IN bus under the array, which carries the IN
port. Cb's bottom plate straps rise to an SW bus over the array, and
Ccomp's top plate turns left just above its capacitor, so that SW and SWC
both come down the left edge to their channel tracks.

Under the array lie the switch row (Msw, Mswc, the inverter's nfet), a
channel of six metal3 tracks, the inverter's pfet and the VDD rail, and
beside them the resistor column. Rsw and Rswc are each folded into two
bodies of 21 um in series, joined at their bottom heads, with the second
body's top head on the VSS rail; Rb is one body. Each channel track runs
only between its own connections.

14.2 Area
---------

The cell is 56.5 by 49.8 um, 2813 um2 (``signoff run
signoff/orgbal_selftest.toml``, figure cap_div.area_um2). The array with
its buses takes 55 by 17 um; the folded resistors set the height.

14.3 Drawn resistance
---------------------

The shunt switch carries Cb's signal current to VSS in the attenuated state.
Its on-resistance at ss_hot is about 105 ohm (w/l 53 at 1.0 V of overdrive),
and Cb's reactance at 2.5 GHz is 1.25 kohm, so a series resistance R lowers
Cb's effective value by (R + 105)^2 / 1250^2. The budget is 20 ohm of strap,
which moves the step by under 0.01 dB. The table gives the drawn path from
the Cb bottom plates to the switch's drain, with 0.047 ohm/sq for metal3 and
metal4, 0.125 ohm/sq for metal2, 3.41 ohm for a via2 or via3 cut and 4.5 ohm
for a via1 cut.

.. list-table::
   :header-rows: 1

   * - Segment
     - Geometry
     - Ohm
   * - Cb bottom plate straps, two columns in parallel
     - 0.52 um metal4, about 6 um each
     - 0.3
   * - SW bus to the left edge
     - 0.6 um metal4, 28 um
     - 2.2
   * - Riser down to the SW track
     - 0.6 um metal4, 23.5 um, one via3 cut
     - 1.8 + 3.4
   * - SW track to the switch
     - 0.6 um metal3, 4.5 um
     - 0.4
   * - Stub to the drain stripe
     - one via2 cut, 0.28 um metal2 over 2.1 um, about 8 via1 cuts
     - 3.4 + 0.9 + 0.6
   * - Total
     -
     - 13.0

Mswc's path from the Ccomp plates is shorter and holds the same budget. The
single cuts of the riser and the stub are most of the total; a second cut
each would halve them.

14.4 Step and load balance
--------------------------

The bench ``benches/div_step.sp`` drives the divider from an ideal source and
loads its output with 57 fF, the schematic rectifier's gate at tt (54.8 to
59.0 fF over the corners). A second divider with nothing on its output gives
the step of the units alone. The table gives ``signoff sim
signoff/orgbal_selftest.toml div_step --corner C`` on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (dB)
     - Through ratio
     - Units alone (dB)
     - Input through / attenuated (fF)
   * - tt
     - -1.415
     - 0.672
     - -1.790
     - 92.5 / 92.8
   * - ss_hot
     - -1.280
     - 0.633
     - -1.676
     - 84.7 / 84.3
   * - ss_cold
     - -1.508
     - 0.705
     - -1.851
     - 100.9 / 102.3
   * - ff_cold
     - -1.335
     - 0.636
     - -1.748
     - 84.4 / 84.0

The step follows the MIM corner against the gate, which does not scale with
it, and also through the extracted wiring: 15 fF from IN to OUT (most of it
Magic's count of each top plate strap against the bottom plate under it)
adds to Ca, and 9 fF from OUT to SW adds to Cb. Even the units alone spread
by 0.18 dB, because those wiring capacitances do not follow the MIM corner.
The step is 0.08 dB under 1.5 dB at tt. The tap amplifier compresses the
larger tone more, which widens the PASS window (section 10.6), and the
smaller step narrows it again: with the whole self-test drawn the window's
edges at tt lie at +1.54 and -1.38 dB with 63 mV taps, against +1.79 and
-1.70 dB before (``make edges``, doc/edges.rst). Over the corners they follow
the step, from +1.36 and -1.29 dB at ff_cold to +1.75 and -1.53 dB at
ss_cold.

The divider's input capacitance in its two states differs by at most
1.5 fF at any corner, where one fF of difference on the tap amplifier's
output moves the step at the gate by about 0.05 dB. Ccomp needed two units
once the SW and SWC tracks were short; the first array, with long tracks,
needed four (section 14.6).

14.5 Rows
---------

signoff/orgbal_selftest.toml holds two rows on the divider alone:
divider_step (the step at tt within 0.05 dB of -1.42 dB) and
divider_load_balance (the input capacitance attenuated minus through within
3 fF at every corner). One Ca unit left off moves the step by -0.09 dB and
one Cb unit by +0.42 dB (div_step on copies of the schematic with the unit
removed, tt), both outside divider_step, and an SWC or SW track run beside
IN unbalances the load by several fF.

14.6 Failures
-------------

The table gives each failure met while drawing, with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - LVS: every Ca bottom plate and every top plate on a net of its own
     - Via3 areas of 0.3 um and via4 areas of 0.8 um leave Magic no room for
       a cut, and a via4 on a top plate lands on the plate contacts
     - Via3 areas of 0.32 um and more, via4 areas of 1.2 um placed past the
       capacitor on a metal4 rise
   * - LVS: IN shorted to OUT
     - The top plate rises of the top row crossed the IN bus
     - IN bus moved over the rises
   * - DRC m4.2: 120 notches
     - The via4 landing was wider than the top plate rise under it
     - Rise as wide as the landing
   * - Input capacitance 120 fF with four Ccomp units, 14 fF apart in the
       two states with two (first array: 4 x 5 units in rows, tracks beside
       every column)
     - IN and SW column tracks side by side over the whole array (11 to
       20 fF), a 50 um SWC track and riser (11 fF to VSS)
     - Generated columns with the straps of each column on one net, SW and
       SWC brought down the left edge: 92.5 fF, 0.3 fF apart at tt, with
       two Ccomp units
   * - Deciding voltage per dB at ss_hot 3.64 against 5.95 with the first
       array (det bench, other self-test blocks schematic)
     - The 120 fF input on the tap amplifier's output
     - The columns above; 4.66 mV/dB in the same run with them

15 Detector pair layout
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
extraction now gives the wiring. ``spice/peak_det.spice`` was removed when
the levels took the pair.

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

15.1 Floorplan and matching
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

15.2 Wells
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

15.3 Area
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

15.4 Drawn resistance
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

15.5 Bench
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

15.6 Extracted against schematic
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

15.7 Verification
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

15.8 Failures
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
       gates (section 15.1)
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

15.9 Open points
----------------

- About 15 fF of the p-well to deep n-well junction on each HOLD is not
  extracted (section 15.2).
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

16 Comparator layout
====================

``layout/sa_comp.tcl`` draws the schematic ``spice/sa_comp.spice`` from the
kit's Magic generators and the helpers of ``layout/draw.tcl``. Every finger
keeps the schematic's finger width. The schematic lost its Cw capacitors,
gained the off end dummies of section 16.1.2, and its junction areas and
perimeters follow the drawn stripes: each stripe is shared equally by the
fingers that touch it. The set-reset latch and the output inverter are
twice their first widths (section 16.3.3). The pair was then drawn again in
fingers of 5 um (section 16.3.6), which halved its area to 300 um2 per device,
because the first draw in 10 um fingers made no decision within the clock's
high phase at ss_cold. Sections 1 to 3.5 describe the first draw; its
floorplan, matching and wiring are kept in the second.

Every figure names the run that made it. Extracted figures come from the
capacitance-only extraction of ``signoff extract`` and ``signoff sim``, so
strap resistance is not simulated. It is computed by hand in section 2.

16.1 Layout
-----------

16.1.1 Floorplan
~~~~~~~~~~~~~~~~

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

16.1.2 Matching
~~~~~~~~~~~~~~~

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
the dummy (section 16.5).

The extracted coupling capacitances of the two halves agree within 0.1 fF
for the pair and the X bands, and within 0.9 fF for every other pair of
mirrored couplings (``signoff extract signoff/orgbal_selftest.toml
sa_comp``). The largest are CLKB to XN (3.87 fF against 3.01 fF to XP),
OUTN to Q (1.98 fF against 1.44 fF from OUTP to QB) and OUTP to Q (4.73 fF
against 4.29 fF from OUTN to QB).

16.1.3 Area
~~~~~~~~~~~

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

16.2 Drawn resistance
---------------------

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

16.3 Extracted against schematic
--------------------------------

16.3.1 Decision time and kickback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

16.3.2 Where the time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~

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

16.3.3 Set-reset latch
~~~~~~~~~~~~~~~~~~~~~~

With Q and QB drawn (13 to 22 fF), the set-reset latch of 2 um pfets and
0.5 um nfets slowed the decision at ss_cold by 0.65 ns. At twice those
widths (and twice the output inverter) the extraction decided 0.4 ns sooner
(7.42 to 7.02 ns, a copy of the extracted deck with the widths scaled), for
0.4 fF more on each output. In the schematic it moved the decision at
ss_cold from 4.81 to 4.74 ns.

16.3.4 Offset
~~~~~~~~~~~~~

The systematic offset was bisected on the comparator alone, with ideal DC
inputs at 0.37 V and the set-reset latch started in each state, in a deck
outside the project on the extracted netlist at tt. It is -0.10 mV with
either state, against +0.001 mV in the schematic. A first cut with CLKB on
the track next to OUTN and XN next to OUTP decided +1 mV and -1 mV alike in
the bench (section 16.5).

16.3.5 CPU time
~~~~~~~~~~~~~~~

One cmp_time run on the extracted netlist (312 devices, one a finger) takes
18.5 s of user time in ngspice at tt, and 1.6 s on the schematic.

16.3.6 Pair in 5 um fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The X nodes carry the pair's drains, so their wiring scales with the pair's
stripe length, while the detector pair sets most of the channel's offset
(1.46 mV sigma of the detector difference against 0.37 mV from the
comparator, offset bench at tt with the schematic comparator). The pair's
fingers were therefore cut from 10 to 5 um in the same four rows of 30
two-finger units (w = 600, nf = 120 per device), which leaves every column,
spine and track where it was. The pair's own sigma rises from 0.44 to about
0.62 mV. The table gives ``signoff sim signoff/orgbal_selftest.toml
cmp_time --corner C`` on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - decide_ns
     - kick_mv
   * - tt
     - 1.64
     - 0.046
   * - ss_hot
     - 2.46
     - 0.071
   * - ss_cold
     - 4.87
     - 0.137
   * - ff_cold
     - 1.11
     - 0.030

Both signs are decided correctly at every corner, and comparator_decision
holds with 1.13 ns to spare at ss_cold. Each X node carries 172 fF of wiring
against 280 fF, XP and XN within 0.3 fF of each other; CLKB still couples
0.65 fF more to XN. The cell is 4588 um2 with 1050 fF of wiring
(``signoff run signoff/orgbal_selftest.toml``). The systematic offset lies
between 0.3 and 0.6 mV at tt: the bench decides -0.6 mV correctly and
-0.3 mV wrongly (copies of the tt run's deck with the step at 0.15, 0.3 and
0.6 mV).

A first attempt kept the 10 um fingers and cut each row to 16 units
(320 um2). The pair then no longer reached the columns that the latch rows
under it set, and with the columns held apart the metal3 bands crossed the
n-taps beside the pair, which put 3.4 fF more from XP than from XN to VDD
and about 1.5 mV of offset at tt. The 5 um fingers keep the pair's width.

The drawn resistance of section 2 changes where the pair's stripes and
rows are involved. Each stripe has half its via1 cuts and each row is 5 um
shorter, so the spines shorten by 5 to 15 um. Scaled from the counts of the
first draw (not recounted), the tail path to the farthest row falls from
1.35 to about 1.2 ohm and the drains of rows 0 and 1 from 1.34 to about
1.1 ohm. The latch path is unchanged.

16.4 Verification
-----------------

``signoff run signoff/orgbal_selftest.toml`` passes for sa_comp: no
violation in KLayout or Magic, 26 devices and 6 ports matched, 1050 fF of
wiring in the second draw (1481 fF in the first). For the first draw the row
comparator_decision (max 6.0 ns, every corner) held at tt, ss_hot and
ff_cold and failed at ss_cold; the second draw holds it at every corner
(section 16.3.6).

16.5 Failures
-------------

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
   * - 6.98 ns at ss_cold with the 10 um pair, after the fixes above
     - 280 fF of the pair's own wiring on each X node
     - Pair in 5 um fingers at 300 um2 each, 4.87 ns (section 16.3.6)
   * - About 1.5 mV of offset at tt with a 16-unit pair of 10 um fingers
     - The narrower pair left the bands to cross the n-taps beside it,
       3.4 fF more from XP to VDD than from XN
     - The 5 um fingers, which keep the pair's width

16.6 Open points
----------------

- The input common mode rises from 0.37 V to 0.50 V during a firing at
  ss_cold, which takes 0.13 V from the pair's overdrive. More output
  capacitance at the detectors would hold it lower.
- CLKB couples 0.65 fF more to XN than to XP and 0.4 fF more to OUTN than to
  OUTP. The B halves of the latch pfets flank the centre line that CLKB
  runs up.
- ``make layout-pictures`` writes a PNG of 440 kB, because the 250 fingers of
  the pair leave little for the compression at 1200 pixels.
- Magic's extraction puts the whole junction area of a node on any device
  whose source and drain are that node. Shorted dummies on signal nodes in
  other blocks (bias_mirror's Mrin, Mric and Mrc) carry it too.

17 Drawn self-test joined
=========================

With the four self-test blocks drawn, every analog block of orgbal is
simulated from its layout in ``signoff/orgbal.toml``. The wiring between the
blocks is not drawn: the level netlists carry it as capacitance from a
floorplan. Every figure in this section comes from the sign-off run ``signoff
run signoff/orgbal.toml`` (SIGNOFF PASS, spec 30 of 30, faults 3 of 3) unless
it names another run.

17.1 Extracted netlists for the long runs
-----------------------------------------

Magic writes one device for every finger, and the det bench's CPU time grows
with the device count. A scratch copy of the self-test schematics with every
multi-finger device split into its fingers (440 devices more) took 265 s per
det run at tt against 88 s, which would have put CI over an hour. Merging the
fingers of bias_mirror's extraction alone (132 fingers into 48 devices) cut
a det run from 88 to 59 s with the same decisions to 0.1 uV.

``make extracted`` therefore runs ``signoff extract`` on the two analog
configurations and ``python3 -m orgbal.fingers`` on each netlist: fingers
with the same model, length, finger width, gate, bulk and source-drain pair
become one device with nf fingers and the summed width and junctions.
Capacitors, resistors and wiring capacitance stay as extracted. The kit
scales MOS mismatch with the total width (vth0 slope over sqrt(l*w*mult)),
so a merged device draws the spread of its fingers together. Each drawn cell
of ``signoff/orgbal.toml`` names its merged netlist under ``extracted``, and
signoff checks it against the schematic and against its own extraction's
capacitance. The configurations of kind analog (orgbal_core, orgbal_selftest)
simulate Magic's netlist unmerged. The r1_eq13 fault rebuilds the merged
netlists (``make extracted``).

The table gives the fingers and devices of each block.

=============  =======  =======
Block          Fingers  Devices
=============  =======  =======
balun_core     138      8
bias_mirror    132      48
tap_amp_pair   128      11
cap_div        6        4
peak_det_pair  22       7
sa_comp        312      27
=============  =======  =======

17.2 Floorplan and wiring between the blocks
--------------------------------------------

``python3 -m orgbal.floorplan`` places the drawn cells from their GDS
bounding boxes and port labels, measures each wire between two ports as a
Manhattan path, gives A and B the longer of their two lengths, and prints
the capacitance at 0.087 fF/um, the figure of a 100 um line of 0.4 um
metal3 over the substrate in Magic's extraction (0.077 fF/um on metal4).
From the top, the balun core stands with its outputs facing down, the tap
amplifier pair under it with its outputs facing down, the two dividers side
by side with their outputs at the centre line, the detector pair and the
comparator. ``tests/test_floorplan.py`` checks that the level netlists and
the benches that join the core to the self-test carry these figures.

.. image:: floorplan.png

The table gives the wires.

=====================================  ===========  ==========  ==========================
Wire                                   Length (um)  Each (fF)   Netlist
=====================================  ===========  ==========  ==========================
Balun output to tap amplifier input    122.0        10.6        orgbal_afe (CwTapA, CwTapB)
Tap amplifier output to divider input  68.2         5.9         orgbal_selftest (CwDr)
Divider output to rectifier gate       36.2         3.1         orgbal_selftest (CwGt)
Detector output to comparator input    79.5         6.9         orgbal_selftest (CwCmp)
=====================================  ===========  ==========  ==========================

The tap wires are long because both the core's outputs and the pair's inputs
lie inside their cells (24 um and 75 um from the facing edges). Each fF on
the gate costs about 0.75% of the gate tone and each fF on a tap amplifier's
output about 0.9% of its output, so the floorplan keeps those two short; the
comparator's inputs carry 2 pF each, where 7 fF is nothing. A figure over
the substrate is the least that a wire over other metal can carry.

17.3 Self-test on the extracted blocks
--------------------------------------

The table restates the margin figures of the tap amplifier revision on the
drawn self-test, beside the figures of that revision (self-test schematics
with estimated wiring).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Tap amplifier revision
     - Drawn self-test
     - Target
   * - Tap load per output, tt (tap_pair bench, test and normal mode)
     - 64.1 fF
     - 74.7 fF
     - 65 fF
   * - Tap ratio shift on entering test mode, every corner (system)
     - 0.017 dB
     - 0.023 dB
     - 0.05 dB
   * - Deciding voltage per dB, det at the 0 dB pair, tt and ss_hot
     - 10.80 and 5.95 mV/dB
     - 6.10 and 3.20 mV/dB
     - 6 and 5 mV/dB
   * - Offset sigma, 30 samples at tt (offset)
     - 1.50 mV
     - 1.66 mV (detectors 1.46, comparator 0.57)
     - 1.5 mV
   * - Least decision over offset sigma, tt and ss_hot (det, no mismatch)
     - 6.0 and 4.0
     - 4.6 and 2.8
     - 5 and 4
   * - Comparator input common mode, every corner (det and system)
     - 348 mV
     - 305 mV
     - 370 mV
   * - Whole circuit at -20 dBm, least decision over the corners (system)
     - 11.97 mV
     - 5.61 mV (ss_hot)
     - 8 mV
   * - Kickback between firings of one decision (det)
     - 1.87 mV
     - 0.76 mV
     - 0.3 mV

Every locked row holds at every corner. The det mismatch rows return the
right code in all 30 samples: the least decision is 4.67 mV (Decide 2 of
the 0 dB pair) and -4.85 mV (Decide 2 of the -3 dB pair), with means of
8.62 and -8.22 mV and sigmas of 1.68 and 1.78 mV. system_pass_mismatch
returns PASS in all 16 samples, its least decision 3.11 mV at ss_hot. The
offset row reads -4.83 to +5.15 mV at 3 sigma against 6 mV. The whole
circuit decides by 5.6 to 18.7 mV at the corners and the det pairs by 4.7
to 12.3 mV, and the detector settles within 287 ns of DET_EN (350 ns
allowed) and 181 ns of the attenuator change (200 ns allowed).

The margin at ss_hot is where the drawn loads show. The tap amplifier's gain
falls by 12% (2.31 against 2.61 at ss_hot, tap_pair bench) with 13 to 14 fF
of output wiring and the cascode's own stripes, the divider's input is
92.5 fF at tt against about 80 fF estimated, and the gate wiring and the
rectifier pocket's wiring take another 3 to 5% of the gate tone. Together
they cut the deciding voltage per dB by 44% at tt and 46% at ss_hot. The
comparator's larger offset (0.57 mV against 0.37 mV) comes from its pair at
half the area (section 16.3.6). None of the locked rows is near its limit,
but the targets at ss_hot are missed and stand in ``signoff/pending``.

17.4 Balun with the drawn taps
------------------------------

The tap load rose from 64 to 75 fF and each tap wire adds 10.6 fF, with
Cbal unchanged. The least gain over 2.3 to 2.7 GHz is 16.19, 14.64, 16.83 and
17.56 dB (tt, ss_hot, ss_cold, ff_cold), 0.16 dB under the tap amplifier
revision at tt. The imbalance lies within -0.23 to +0.02 dB, the phase error
within -3.18 to -1.03 degrees (-1.32 to +1.08 before), S11 is -11.45 dB at
worst and the noise figure 3.45 dB at tt and 4.35 dB at ss_hot. With the
choke's loss in parallel the imbalance is +0.29 dB at ff_cold, inside the
0.3 dB target.

17.5 CPU time
-------------

The table gives the CPU time of one run of each bench at tt on the drawn
blocks (user time of ``signoff sim signoff/orgbal.toml BENCH --corner tt
--samples 0 -j 1``; det at its 0 dB pair, det, system and offset two or three
at a time on an otherwise idle machine), beside the tap amplifier revision,
and the number of runs that the sign-off run makes of it.

=========  ======================  =====================  ==========================================
Bench      Tap amplifier revision  Drawn self-test (s)    Runs in the sign-off run
=========  ======================  =====================  ==========================================
ac         5.5                     7.7                    34 (4 corners, 30 samples)
noise      6.5                     7.6                    4
idd        23.0                    13.5                   1
idd_test   37.4                    21.3                   1
stab       5.3                     8.0                    4
main       18.7                    14.0                   4
ac_pchoke  5.3                     7.6                    4
model      8.9                     6.3                    4
offset     75.9                    44.8                   34 (4 corners, 30 samples)
det        91.4                    70.6                   102 (12 at the corners, 90 samples)
system     142.9                   75.3                   20 (4 corners, 16 samples)
=========  ======================  =====================  ==========================================

The sign-off run of signoff/orgbal.toml took 21.4 minutes on 8 cores and
161 minutes of CPU, its spec check 1269 s, against 36.5 minutes and 276
minutes of CPU for the tap amplifier revision. The merged netlists of
section 17.1 make the det and system runs faster than with the self-test
schematics, because balun_core's and bias_mirror's fingers are merged as
well: the bias mirror alone had 132 devices in every det and system run.
signoff/orgbal_selftest.toml takes about 41 s on 8 cores (2.2 minutes of
CPU) and signoff/orgbal_core.toml about 20 s. The whole CI run (``.ci/run``
on a clean clone of main with an empty HOME, 8 cores, before the layout
helpers were shared, which leaves every GDS identical) took 23.1 minutes and
165 minutes of CPU, the spec check of signoff/orgbal.toml 1289 s, and ended
SIGNOFF PASS for all three configurations, inside the 30 minutes that CI
aims at.

17.6 View labels
----------------

signoff names the view of a row from the cells that its bench holds. With
every block drawn, the sign-off run notes the kit's standard cells alone as
simulated from their SPICE netlists (the control buffers, the clock buffers
and the comparator's clock gate), prints "met on the schematic" for the rows
whose benches hold them, and writes "schematic" in spec/values.csv for them.
The label is true of those kit cells, and every block of orgbal in those
benches is its extracted netlist, so the pending row that called the label
wrong while balun_core and bias_mirror alone were drawn was removed. The
README and the datasheet name each figure's view from the configuration.

17.7 Failures
-------------

The table gives each failure met while joining the drawn blocks, with its
cause and fix. The failures met inside each block are in sections 13 to 16.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - det runs at 265 s against 88 s in a scratch copy with every finger a
       device
     - Magic's extraction writes a device for every finger
     - Merged fingers (section 17.1), 66 s per det run at tt
   * - The extracted comparator made no decision within the clock's high
       phase at ss_cold (cmp_time), which det and system at ss_cold would
       have read as a wrong code
     - 280 fF of the 600 um2 pair's own wiring on each X node
     - Pair of 300 um2 in 5 um fingers (section 16.3.6), 4.87 ns
   * - A first sign-off run of the joined blocks simulated sa_comp as a
       schematic
     - sa_comp was in the cell list but had no layout key
     - Its ``[[cell]]`` entry with layout and merged netlist
   * - ``make datasheet-runs`` stopped at the self-test schematic run
     - divider_step is set on the drawn divider's parasitics, so the
       schematic misses it (-1.64 dB), and a missed row ends signoff sim with
       an error
     - The record run keeps that run's values, as it does for the idd runs
   * - Deciding voltage per dB at ss_hot 3.64 against 5.95 with only the first
       divider array drawn
     - 120 fF on each tap amplifier's output
     - The divider redrawn in columns (section 14.6), 92.5 fF

17.8 Open points
----------------

- The self-test's margin targets at ss_hot are missed (section 17.3). The
  drawn loads on the tap amplifier's output and the rectifier's gate are the
  cause. The levers are the amplifier's output wiring and its cascode's
  stripes, the divider's input, which the unit array and its buses set, and
  a gate wire as short as the floorplan allows; all of them are in the
  layout. Attenuation ahead of the amplifiers (section 10.6) would also
  remove the compression that widens the window.
- The tap load is 74.7 fF at tt against 65 fF (section 13.8).
- Magic counts the metal4 of each MIM top plate against the metal3 bottom
  plate under it, about 4.6% of each capacitor: 13 fF in parallel with each
  tap amplifier's Cc, about 15 fF from IN to OUT in each divider and about
  200 fF on the balun's Cc. The extracted figures carry it.
- The p-well junction of each rectifier pocket is extracted as 5 fF of area
  capacitance, about 15 fF under the kit's junction model (section 15.2).
- Magic puts a node's whole junction area on a dummy whose source and drain
  are that node. sa_comp's dummies are off on the supplies; bias_mirror's
  Mrin, Mric and Mrc dummies still sit on VTB, SR, VCAS and XRES, which are
  bias nodes with their own capacitors.
