.. ==============================================================================
.. design_review.rst  faults found in the plan and what covers them
.. ==============================================================================

=====================
orgbal design review
=====================

1 Plan review
=============

The plan was reviewed before design work by hand calculation only, with no
circuit simulation. The table below keeps each fault that was shown with a
failing case, its severity, the fix carried into the design, and the test or
run that covers it. Rows in the last column that are not built yet are listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With the detector body on VSS the rectifier slope at 63 mV is 0.45, so
       the LOW pair (44.6 mV against 53 mV) moves the comparator input by only
       2.5 to 3.5 mV, and a 4 mV 3 sigma offset fails about half the seeds.
     - high
     - Each detector sits in an isolated p-well with its body on its source
       (slope near 0.6). Through ratio at least 0.85, detector devices near
       50 um2, comparator inputs near 150 um2, offset target 2.5 mV.
     - Rows detect_low, detect_low_mismatch and offset. The det bench prints
       the comparator input difference.
   * - DR-2
     - 2.5 GHz is an exact multiple of the clock, so the antiphase ripple of
       the detectors is sampled at one phase and adds up to 1 mV that the
       majority vote can't remove. Kickback adds more.
     - high
     - RC low-pass in peak_det on the comparator input capacitance, ripple
       and kickback under 0.3 mV, comparator fired every fourth cycle.
     - det bench at tt prints the ripple and kickback residue.
   * - DR-3
     - A 2 um by 3 um res_generic_po unit gives 6% sigma on R1/R2 (0.5 dB),
       so imbalance_mismatch fails about half the seed sets.
     - high
     - R1 is three and R2 two equal units of 8 um by 9.35 um (75 um2), about
       2% sigma on R1/R2.
     - Row imbalance_mismatch (30 samples).
   * - DR-4
     - The balance R1 = gm2*R2/(gm1+gmb1) leaves out ro2 and the coupling
       divider, so the systematic imbalance is +1.1 to +1.6 dB and the whole
       circuit returns HIGH with no mismatch.
     - high
     - Pin-referred balance R1/Rin = k*gm2*(R2||ro2), sized in orgbal/hand.py
       from the operating-point table.
     - Row imbalance at every corner, row system_pass, and the hand against
       simulation table in the README (``make hand``).
   * - DR-5
     - The bias current is fixed, so the least gain is at slow devices, 85 C
       and low resistors, about 2 dB under typical. High resistors at ss_hot
       hid it.
     - high
     - ss_hot carries low resistors and capacitors. Gain target 15 dB at
       typical with R1 near 170 ohm.
     - Rows gain and main at ss_hot.
   * - DR-6
     - Detector devices sized for offset put about 60 fF on each output, so
       an 80 fF load budget is exceeded and the OUTP pole falls to 6.6 GHz.
     - medium
     - 150 fF per output carried into gain, phase and Cbal.
     - ac bench on orgbal_afe with the detector paths connected.
   * - DR-7
     - Swapped outputs only flip the signs of imbalance and phase, and a
       75 ohm port still reads a good S11 from V/I.
     - medium
     - The measurement checks each output's phase against the pin and derives
       the port impedance from source voltage, pin voltage and pin current.
     - tests/test_measure.py: swapped pair, 75 ohm port, missing and garbled
       files.
   * - DR-8
     - A 12 cycle Settle B equalled the worst settling target, and the divider
       gate bias left up to 30 mV at Decide 1 with a 1 Mohm bias.
     - medium
     - Settle windows of at least 16 cycles at 80 MHz, divider bias R*C at
       most 35 ns.
     - Row system_pass at ss_cold and ff_cold. The det bench prints the
       settling time.
   * - DR-9
     - A linear model has no third-order product, and on transistors M1 cuts
       off above about -13 dBm per tone.
     - medium
     - IIP3 from a transistor two-tone make target at three levels from -35 to
       -20 dBm, checking the 3:1 slope and the numerical floor.
     - Bench iip3 (row iip3_stretch at tt, also ``make iip3``), design
       notes, section 8.4.
   * - DR-10
     - The det bench was costed at a fifth of the system bench, and a
       bisection that restarts the tone costs 1.6 us of RF per sample, so CI
       would take about an hour on 8 cores.
     - medium
     - Offset from one tone settle plus a DC bisection after reset, det
       mismatch rows at 8 samples, CPU time measured.
     - CPU times in the design notes, section 3.
   * - DR-11
     - An extracted netlist renames devices, and a model with op-point gm
       misses the gain by more than 0.5 dB at gm*ro under 35.
     - medium
     - Model parameters fitted from AC runs of the blocks at the same corner.
     - Row model_gain at every corner on the extracted core (model bench),
       design notes, section 8.1.

2 Second review
===============

A second reading of the plan against the specification found the cases below.
Each was checked by the shortest run that shows it, where a circuit exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - VG1 was raised by a replica of an assumed choke drop (26.7 ohm in
       series). A choke with Q = 10 from parallel loss has 2 ohm at DC, so
       M1's source falls, its current rises by a third and OUTP gains about
       1 dB.
     - high
     - A one-finger replica of M1 in balun_core shares M1's source at RFIN and
       is diode-connected at VG1, fed from bias_mirror. VG1 follows the sensed
       RFIN level, so M1's current no longer depends on the choke.
     - Rows imbalance_parallel_choke and phase_parallel_choke (bench
       ac_pchoke), and the comparison in the design notes, section 2.1.
   * - SR-2
     - The binding balun rows are judged on the schematic only, since no
       configuration of kind analog holds balun_core and bias_mirror. Layout
       capacitance or a DRC or LVS error would go unseen.
     - high
     - balun_core and bias_mirror are drawn and carry their layout in
       signoff/orgbal.toml, so every bench, the whole-circuit ones included,
       simulates their extracted netlists. signoff/orgbal_core.toml, of kind
       analog, checks their DRC and LVS and holds row core_gain.
     - ``signoff run signoff/orgbal.toml`` and ``signoff run
       signoff/orgbal_core.toml``, with the layout fault.
   * - SR-3
     - In ngspice the port resistor takes the circuit temperature, so a noise
       figure taken against it reads 0.7 dB low at 85 C.
     - medium
     - The port resistor is noiseless at every corner, and the measurement
       adds the source's noise at 290 K. An instance temperature of 16.85 C
       was tried first and makes noise at 317 K in ngspice-45.
     - benches/fixtures/port.spice, row nf; the tests of the noise
       measurement.
   * - SR-4
     - Bias turn-on and detector settling follow one another after DET_EN, so
       Decide 1 needs 300 ns but started at 200 ns, and A's slower gate bias
       can lag B's by tens of mV.
     - high
     - The first settle is 28 cycles (350 ns), and done rises at 925.6 ns on
       the system bench at every corner (schematic, sign-off run).
       Turn-on, gate bias and detector settling are budgeted as one sum.
     - det bench, which prints the settling time (worst 315 ns of 362 ns at
       ss_cold), and row system_pass at every corner.

3 Review of the first landing
=============================

The first landing was read as a designer would and measured with independent
decks, with 30 mismatch samples of the det bench and with probes of the
whole circuit's comparator inputs. The table below keeps each fault that was
shown, with the fix carried into this revision and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-1
     - The noise figure at ss_hot is 5.76 dB on the schematic, 0.24 dB inside
       the limit before any layout loss. Of the noise factor above 1 (2.77),
       M2 gives 1.65, R1 0.53, R2 0.28 and the M1 replica on RFIN 0.21.
     - high
     - The unused supply current goes to M2, sized from the full balance
       condition, and the replica's share of the noise is cut while it still
       sets M1's current from the sensed pin level.
     - Row nf at every corner on the extracted core, nf_stretch at tt, and
       the noise split in the design notes, section 4.3.
   * - LR-2
     - With 30 mismatch samples at tt, one pair 3 dB low returns PASS. The
       LOW decision has 2.78 mV mean and 1.04 mV sigma from the detectors,
       and the comparator adds about 1.2 mV sigma. The 8 samples of the
       first lock were favourable ones.
     - high
     - The det mismatch rows hold 30 samples. The comparator's offset sigma
       is brought near 0.5 mV and the detector conversion raised.
     - Rows detect_pass_mismatch, detect_high_mismatch and
       detect_low_mismatch (30 samples each), row offset.
   * - LR-3
     - In the whole circuit at -20 dBm the deciding voltage is 3.6 mV at tt
       but 1.3 mV at ss_hot, where the balun sits at -0.7 dB. About one good
       part in five would be binned LOW there, and system_pass, without
       mismatch, can't see it.
     - high
     - The balun's imbalance is centred at every corner, the offset sigma is
       lowered and the detector conversion raised.
     - The system bench prints both deciding voltages at every corner, and
       the project row system_pass_mismatch holds the whole circuit under
       mismatch at tt (8 samples).
   * - LR-4
     - The systematic imbalance moves by 1.5 dB over the corners (-0.66 dB
       at ss_hot, +0.82 dB at ff_cold, +0.99 dB with the parallel choke),
       most of the window that the self-test must judge.
     - medium
     - The cause is found by runs and removed at the cause (design notes,
       section 4.2).
     - Rows imbalance and imbalance_parallel_choke at every corner, and
       doc/crossings.rst.
   * - LR-5
     - The self-test judges another balance than normal mode. The OUTP to
       OUTN ratio drops by 0.15 to 0.35 dB when test mode starts, and a
       balun with OUTP 1.8 dB high returns PASS at tt.
     - medium
     - The self-test path presents the same input capacitance in normal and
       test mode.
     - The system bench prints the tap ratio before test mode and during
       Decide 1 at every corner.

4 Review of the revised plan
============================

The revised plan was read against the specification and worked through by
hand. The table below keeps the five faults that were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - Halving R2 at gm2 near 70 mS keeps neither balance. ro2 falls to
       about 405 ohm, so one 57 ohm unit gives R2||ro2 = 50 ohm and the CS
       gain falls 0.8 dB short, and the wider M2 lowers k to 0.82 for
       another 0.7 dB. The imbalance at ff_cold reaches about +2.4 dB, the
       gain at ss_hot 12.2 dB, and the phase error 14 degrees.
     - high
     - M2 is sized from the full balance condition at its new size, with Cc
       raised to hold k and Cbal raised to hold the phase. S11 is rechecked
       at ff_cold.
     - Rows imbalance, phase, gain and s11 at every corner, and the hand
       against simulation table in the README.
   * - RR-2
     - The comparator gives 1.22 mV of the 1.33 mV offset sigma, so the
       3 mV target can't be met by the detectors or by centring.
     - high
     - About four times the input pair area and nine times the latch area.
     - Row offset (30 samples) and the det mismatch rows.
   * - RR-3
     - At ss_hot the self-test gives about 1.6 mV per dB of imbalance, so
       even a centred balun leaves about 2.4 mV, under 3 sigma of the
       offset.
     - medium
     - A smaller bleed raises the detector conversion of a 1.5 dB step
       towards 0.4, checked against the settle of Decide 2, and the balun is
       centred.
     - The system bench's deciding voltages at every corner.
   * - RR-4
     - A capacitance-only extraction leaves out the resistance of M2's
       source straps. One ohm costs 0.64 dB at 78 mS, and a 2 um by 100 um
       metal1 strap is about 2 ohm, so every extracted row would read better
       than the drawn core.
     - medium
     - The source paths are drawn under 0.1 ohm (M2) and 0.2 ohm (M1), and
       the figure is computed from the drawn geometry.
     - The resistance table in the design notes, section 6.4, and rows gain
       and imbalance on the extracted core.
   * - RR-5
     - A core bench without the self-test taps reads about 1.1 dB above the
       same core in the circuit, so a core at 11.7 dB would pass core_gain.
     - medium
     - The core bench loads each output with the quad fixture and the
       inputs of cap_div and peak_det as schematic.
     - Row core_gain in signoff/orgbal_core.toml.

5 Changes made during this revision
===================================

Two changes go beyond the revised plan. Neither has had a review by readers
outside the design. The table below gives each with the runs that were made
against the plan's failing cases instead.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Change and the case it answers
     - Severity
     - What was checked
     - Test or run
   * - CR-1
     - M1 and M2 each carry a cascode of their own size with the gate on
       VDD, and run at one current density. The spread of LR-4 was traced
       to ro2 loading R2 (+0.18 of its conductance at ss_hot, +0.41 at
       ff_cold) and to unequal densities, which a resized M2 alone would
       have made worse (RR-1).
     - high
     - Headroom at ss_cold (1.62 V), where both cascodes stay saturated;
       stability of the two-port from 0.1 to 20 GHz; balance over the four
       corners and seven crossings.
     - Rows imbalance, gain and stability at every corner, the tracking
       table (``make tracking``) and doc/crossings.rst.
   * - CR-2
     - The M1 replica sets M1's gate through RP and RF, with CP to VSS, so
       its node floats at RF and its channel noise no longer reaches RFIN
       (LR-1). M1's gate is now an inner node held by the 4 pF, and the VG1
       port is the feed node.
     - medium
     - The replica's share of the noise factor at ss_hot, and M1's current
       with the choke's loss in series and in parallel.
     - Row nf at every corner, rows imbalance_parallel_choke and
       phase_parallel_choke, and the noise split in the design notes.

6 Review of the drawn revision
==============================

The drawn revision was measured with cases that CI never runs: independent RF
decks on the extracted core at the four corners and the crossings, other
draws of the det and system benches, baluns with R1 moved through the
self-test, and the upper band. The table keeps each finding with the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - TR-1
     - The self-test decides by 2.3 to 2.9 mV against 0.94 to 1.2 mV of
       offset sigma, so one to three samples of 30 fail about half the
       time, and the whole circuit at ss_hot bins good parts LOW on other
       draws.
     - high
     - Not fixed. The figure of merit puts the drawn detector channel at
       its optimum for its tap load, and every lever inside the 160 fF tap
       budget moves the least decision over sigma by under 5% (design notes,
       section 9). 3.3 sigma needs offset storage or gain ahead of the
       detectors, a change of the architecture for the next review.
     - Rows detect_pass_mismatch and detect_low_mismatch (30 samples, in
       ``signoff/pending``), system_pass_mismatch at tt and ss_hot, mv_per_db
       of the det bench.
   * - TR-2
     - The earlier out-of-reach analysis scaled the detector on one divider
       with the balun unchanged.
     - high
     - Figure of merit over tap load, through ratio and rectifier area, with
       the phase held by Cbal for every load, and five recorded attempts
       (through switch, larger rectifier, larger hold and bleed sink, larger
       tap, conversion levers).
     - Design notes, sections 9.1 to 9.4.
   * - TR-3
     - The kit's MOS models have no gate resistance, so the noise figure
       leaves out the gate fingers.
     - medium
     - Gate resistance from the drawn fingers, contacts and straps
       (``python3 -m orgbal.gateres``), and its noise share from copies of
       the noise bench: +0.91 dB at tt and +0.68 dB at ss_hot, almost all
       from M2. The datasheet states it as an estimate.
     - tests/test_gateres.py; design notes, section 6.8; datasheet,
       section 4.
   * - TR-4
     - measure.py imported iip3.py and stab.py, which imported it, and
       handcheck.py and tracking.py did the same.
     - medium
     - orgbal/readout.py (wrdata reader, port checks, figure printing) and
       orgbal/corners.py (corner lists and model files) sit below both
       pairs, and imports run one way.
     - The test suite, unchanged.
   * - TR-5
     - The supply current is 13.7 mA at ff_cold, and the datasheet gave it
       at tt only.
     - medium
     - The datasheet gives it at every corner from the idd record runs,
       marked informative.
     - ``make datasheet-runs``; tests/test_datasheet.py.
   * - TR-6
     - More tap load lowers OUTP's pole, and the upper band already has the
       least gain there.
     - medium
     - A larger tap is weighed last and with its gain at 3.8 GHz.
     - Design notes, section 9.1.
   * - TR-7
     - On one draw of 16 mismatch samples at ss_hot, 3 whole-circuit runs
       stopped with "timestep too small" at 962.5 ns, a clock edge after
       done, so a row on that draw fails whatever the circuit does.
     - medium
     - After done every step was the 20 ps maximum, and the clock's
       100 ps edges and 6.15 ns flats are whole multiples of it, so the grid
       met a clock breakpoint 2.5e-20 s short and ngspice never converged on
       that sliver step. The system and det benches take a 19 ps maximum
       step, which divides neither (design notes, section 2.8).
     - ``signoff sim signoff/orgbal.toml system`` with ``--seed 2`` and
       ``--seed 3`` at ss_hot and ``--seed 4`` at tt, every run complete;
       sample 1 of the sign-off draw at ss_hot, which stalled with 20 ps;
       system_pass_mismatch at tt and ss_hot.

7 Review of the plan revised after the drawn revision
=====================================================

The revised plan was read against the specification and worked through by
hand. The table keeps each fault with the work that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - PR-1
     - OUTP's pole near 3.9 GHz carries about 245 fF, 152 fF of it the tap,
       so 100 fF more tap takes the worst crossing from 12.9 to about
       11.8 dB at 2.7 GHz.
     - high
     - The tap stays at 152.7 fF. The gain of every larger tap was taken on
       the extracted core: 11.87 dB at 2.7 GHz and 10.25 dB at 3.8 GHz with
       100 fF more at the worst crossing.
     - Design notes, section 9.1; rows gain and main; doc/crossings.rst.
   * - PR-2
     - One core for both bands was the first choice while its own figures
       gave 11.76 dB at 3.8 GHz at the worst crossing.
     - high
     - Left to the work on the 3.5 GHz band, whose analysis of the upper-band
       gain decides between one core, a band pin and a second core.
     - That work's configuration and crossings record.
   * - PR-3
     - A switch across Ca at VBD has about 0.1 V of overdrive at ss_cold and
       1.62 V, and its junctions change bias with DET_EN.
     - medium
     - Confirmed: 5.6 kohm for a 10 um low-threshold nfet at ss_cold. The
       through switch was tried at a node at VSS instead, where its
       junctions and channel are biased the same in every mode, and gave no
       gain (design notes, section 9.4).
     - Design notes, section 9.4.
   * - PR-4
     - With a power-down input the self-test could decide on a core that has
       not woken.
     - medium
     - Left to the work on the power-down mode, which adds EN to
       orgbal_seq with a counted wake time.
     - That work's whole-circuit run with EN and test_en rising together,
       and its sequencer test with EN low.
   * - PR-5
     - Repeating the long transients at four corners in new configurations
       would overrun the 30 minutes of CI.
     - medium
     - New configurations run their transients at tt and ss_hot only, and
       each is timed before it lands. Here system_pass_mismatch adds 8
       samples at ss_hot.
     - The CI time in the design notes, section 9.6.

8 Review of the margin revision
===============================

The margin revision was read in full and measured with independent decks on
the extracted core, with a plain capacitor standing for each tap. The table
keeps each finding with the work that covers it in the tap amplifier
revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - MR-1
     - At 152 fF of tap the self-test decides by 1.7 sigma on the sign-off
       draw (detect_pass_mismatch 29 of 30, detect_low_mismatch 27 of 30),
       and the least gain at the worst crossing is 11.77 dB at 3.8 GHz.
     - high
     - A tap amplifier between each tap and its divider, 64 fF at the tap
       at tt, with the divider and the rectifier resized behind it. The
       least decision is 6.0 sigma at tt and 4.0 sigma at ss_hot on the
       sign-off draw, and every det and whole-circuit mismatch sample
       returns its code.
     - Rows detect_pass_mismatch, detect_high_mismatch and
       detect_low_mismatch (30 samples); rows gain, imbalance and phase at
       every corner; design notes, section 10.
   * - MR-2
     - With the lighter tap and Cbal left at 0.35 pF the phase error reaches
       9 degrees.
     - high
     - Cbal 0.22 pF and Cc 4.6 pF, balun_core redrawn, orgbal_core at
       SIGNOFF PASS. The whole circuit reads -1.32 to +1.08 degrees.
     - Rows phase, imbalance and core_gain at every corner;
       doc/crossings.rst; design notes, section 11.
   * - MR-3
     - CI took 89 minutes on the machine of the margin revision, against the
       30 minutes aimed at.
     - high
     - The CPU time of one run of each bench at tt is in the design notes,
       and the whole CI time is recorded. The settle counts stay, because
       the new channel settles no faster (design notes, section 10.7).
     - Design notes, section 10.8; ci_time in ``signoff/pending`` while it
       misses.
   * - MR-4
     - The out-of-reach case named its own remedy, gain ahead of the
       detectors, so out_of_reach was not granted.
     - medium
     - The rows stayed pending until the tap amplifier met them.
     - detect_pass_mismatch and detect_low_mismatch.

9 Review of the plan revised for the tap amplifier
==================================================

The plan revised for the tap amplifier was read against the specification
and worked through by hand. The table keeps each fault with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - AR-1
     - With the coupling capacitor in series with the gate, the gain into
       C_L is at most (C_tap/C_L)*(fT/f), about 2.6 at ss_hot for 40 fF of
       tap and 165 fF of load.
     - high
     - The stage was sized at ss_hot from the bound: 64 fF of tap, 98 fF of
       load and 17.8 GHz give a bound of 4.25, and the stage reaches 2.54 at
       ss_hot (60%). The rectifier was held at 12 um2 because each um2 adds
       about 3.4 fF to the load. The cascode gate sits at 1.34 to 1.45 V.
     - Design notes, sections 10.2 and 10.3 (hand figures beside
       simulation); det rows and mv_per_db at ss_hot.
   * - AR-2
     - A stage switched off at its gate loses 13 to 16 fF of input in normal
       mode, which moves the tap ratio by about 0.07 dB.
     - medium
     - The input gate stays at VTB in both modes and only the cascode gate
       switches. The input changes by 2.0 to 3.0 fF, and the tap ratio by
       0.017 dB at most.
     - The system bench's ratio_shift_db at every corner; design notes,
       section 10.3.
   * - AR-3
     - The larger detector amplitude lifts HOLD by 50 to 100 mV more, which
       would leave the comparator's pfet pair too little overdrive.
     - medium
     - VBD is one rectifier Vgs above the 0.2 V across Roff, so an idle HOLD
       sits near 0.2 V and the bleed sinks (W/L 4) stay saturated. The
       comparator input common mode is at most 348 mV (whole circuit,
       ss_cold).
     - cm_mv of the det and system benches at every corner, and at the
       crossings.

10 Review of the drawn self-test
================================

Drawing the four self-test blocks and joining them to the drawn core turned
up the faults below. Each is kept with its fix or the reason for none, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DS-1
     - The comparator's 600 um2 pair puts 280 fF of its own wiring on each X
       node against the schematic's 6 fF, and the extracted comparator makes
       no decision within the clock's 6.15 ns high phase at ss_cold, so det
       and system would read wrong codes there.
     - high
     - Pair of 300 um2 in 5 um fingers, which keeps the layout's width and
       centroid: 172 fF on each X node, 4.87 ns at ss_cold. Its offset
       sigma rises from 0.37 to 0.57 mV, against 1.46 mV from the
       detectors.
     - comparator_decision in signoff/orgbal_selftest.toml at every corner;
       det and system rows at ss_cold.
   * - DS-2
     - With the blocks drawn, the self-test's margin at ss_hot falls under
       its targets: 3.20 mV per dB (target 5), least decision 2.8 offset
       sigma (target 4), whole circuit 5.61 mV (target 8). The schematic's
       wiring estimates were a third to a half of the drawn figures on the
       tap amplifier's output and the rectifier's gate, and the divider's
       input is 92.5 fF against about 80 fF.
     - high
     - None in this revision; every locked row holds (det mismatch rows at
       4.6 sigma of mean at tt). The levers are in the layout of the
       amplifier's output, the divider and the gate wire (design notes,
       section 17.7).
     - det mv_per_db and decisions at every corner; system_pass_mismatch at
       tt and ss_hot; signoff/pending.
   * - DS-3
     - Magic's extraction writes a device for every finger. With the
       self-test drawn the det bench takes about three times the CPU of its
       schematic (265 s against 88 s a run), so CI would take over an hour.
     - high
     - ``make extracted`` merges parallel fingers into devices with nf,
       which the kit's mismatch model takes as one device of the total
       width; signoff/orgbal.toml simulates the merged netlists, which
       signoff checks against the schematic and its own extraction.
     - tests/test_fingers.py; the CPU times in the design notes,
       section 17.5; the CI time.
   * - DS-4
     - The divider's first array, 4 x 5 units with IN and SW tracks beside
       every column and a 50 um SWC route, loaded the tap amplifier with
       120 fF and needed four Ccomp units to balance, which cut the
       deciding voltage per dB at ss_hot to 3.64.
     - medium
     - Generated columns with each column's straps on one net and SW and
       SWC brought down one edge: 92.5 fF, the two states within 1.5 fF.
     - divider_load_balance and divider_step in
       signoff/orgbal_selftest.toml.
   * - DS-5
     - Magic counts each MIM top plate's metal4 against its metal3 bottom
       plate (about 4.6% of every MIM), and extracts the rectifier's p-well
       junction as 5 fF where the kit's junction model gives about 20 fF.
     - low
     - None: the first raises Cc's coupling and is part of the divider's
       drawn step, and the second is 1.5% of the 1 pF hold capacitor.
     - Design notes, section 17.7.
   * - DS-6
     - Magic puts a node's whole junction area on a dummy whose source and
       drain are that node: 393 um2 on the comparator's TAIL and 200 um2 on
       each X node in its first draw.
     - medium
     - sa_comp's dummies are off on the supplies and listed in its
       schematic. bias_mirror's shorted dummies sit on bias nodes with
       their own capacitors, where the added junction changes no row.
     - cmp_time at every corner.
   * - DS-7
     - Datasheet read PASS as balance within ±1.5 dB; the 3-sigma offset
       moves both edges about 0.8 dB at tt and 1.6 dB at ss_hot.
     - low
     - Datasheet section 5 and README state the shift.
     - offset and det mv_per_db rows.
