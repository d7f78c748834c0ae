.. ==============================================================================
.. datasheet.rst.in  datasheet text, filled in by make datasheet
.. ==============================================================================

.. doc/datasheet.rst is generated from this file by orgbal/datasheet.py
   (make datasheet). Edit this file, never the output.

==========================================================
orgbal: 2.3 to 2.7 GHz active balun with balance self-test
==========================================================

1 Description
=============

orgbal is a broadband active balun on SKY130 for the 2.3 to 2.7 GHz receive
path of a WiMAX transceiver. It takes a single-ended 50 ohm antenna input and
gives balanced drive to the switch gates of an nfet_01v8 passive mixer quad,
with at least 12 dB of differential gain and no transformer.

A common-gate device M1 takes the input at its source and gives OUTP in phase
with the pin. A common-source device M2, AC-coupled to the same pin through Cc,
gives the inverted output OUTN. Each has a cascode with its gate on VDD. With
vin the pin voltage, OUTP = (R1/Rin)·vin and OUTN = −k·gm2·R2·vin, where
k = Cc/(Cc + Cin2) is the coupling divider, so the outputs balance when
R1/Rin = k·gm2·R2. At that balance the channel noise of M1 cancels at the
differential output. A replica of M1 that shares the pin sets M1's gate, so
M1's current does not rest on the choke's DC resistance.

A production test mode compares the two output amplitudes. A cap_mim_m3_1
divider on each output, switchable between through and −1.5 dB, feeds a
matched nfet peak detector, and a StrongARM comparator compares the two
detectors under the SystemVerilog sequencer orgbal_seq. The sequencer returns
PASS, HIGH or LOW. Nothing is trimmed.

The block diagram shows the blocks and the application circuit.

::

              +---------------------- balun_core ----------------------+
    50 ohm    |        VDD              VDD                            |
    port ---- RFIN     R1               R2                             |
      |       |  |      |                |                             |
    choke     |  |     M1C (gate VDD)   M2C (gate VDD) -- OUTN -- Cbal |
      |       |  |      |  OUTP          |                             |
     VSS      |  +-- M1 (CG), gate G1    |                             |
              |  +-- M1R replica -- RF --+ G1, RP and CP to VG1        |
              |  +-- Cc --+-- M2 (CS) ---+                             |
              |           Rb from VG2                                  |
              +--------------------------------------------------------+
       OUTP --+-- quad load             OUTN --+-- quad load
              +-- cap_div A -- peak_det A --+  +-- cap_div B -- peak_det B --+
                                            |                                |
                                            +-------- sa_comp (INP, INN) ----+--> CMP_OUT
    bias_mirror: IREF -> VG1, VG2, and VBD, IBLEED while DET_EN is high
    orgbal_seq: clk rst_n test_en cmp -> det_en att_a att_b cmp_en done verdict[1:0]

2 Pins
======

The analog part is the subcircuit orgbal_afe (spice/orgbal_afe.spice), and
the logic is orgbal_seq (rtl/orgbal_seq.sv). The table lists their pins.

=============  =========  ==========  ====================================================
Pin            Block      Direction   Function
=============  =========  ==========  ====================================================
VDD, VSS       afe        supply      1.8 V supply and ground
RFIN           afe        input       50 ohm RF input, returned to VSS by the external choke
OUTP, OUTN     afe        output      balanced outputs to the mixer switch gates
IREF           afe        input       50 uA reference current from VDD
CLK            afe        input       comparator clock, gated by CMP_EN
DET_EN         afe        input       detectors and bleed on (test mode)
ATT_A, ATT_B   afe        input       −1.5 dB divider on the OUTP or the OUTN tap
CMP_EN         afe        input       clock gate enable of the comparator
CMP_OUT        afe        output      comparator decision
clk            seq        input       80 MHz sequencer clock
rst_n          seq        input       asynchronous reset, active low
test_en        seq        input       starts the self-test; low returns every output to idle
cmp            seq        input       from CMP_OUT
det_en         seq        output      to DET_EN
att_a, att_b   seq        output      to ATT_A and ATT_B
cmp_en         seq        output      to CMP_EN
done           seq        output      verdict valid
verdict[1:0]   seq        output      01 PASS, 10 HIGH, 11 LOW, 00 no verdict
=============  =========  ==========  ====================================================

3 Operating conditions
======================

The table gives the conditions under which the characteristics of section 4
hold. The choke and the mixer quad are outside the drawn core.

===========================  ==============================================================
Condition                    Value
===========================  ==============================================================
Supply VDD                   1.62 to 1.98 V (1.8 V typical)
Temperature                  −40 to 85 C
Reference current IREF       50 uA, with 1 Mohm in parallel
Source                       50 ohm
Input choke                  17 nH, Q of 10 at 2.5 GHz (26.7 ohm in series)
Load on each output          two nfet_01v8 gates (W = 10 um, L = 0.15 um, 2 fingers), channel at 0.5 V
Sequencer clock              80 MHz
===========================  ==============================================================

Every figure is given at four corners, which the table lists. Mismatch runs
at tt with fixed seeds.

=========  =======  ========  ===========  =====================
Corner     Process  VDD (V)   Temp (C)     Resistors, capacitors
=========  =======  ========  ===========  =====================
tt         tt       1.80      27           typical
ss_hot     ss       1.62      85           low
ss_cold    ss       1.62      −40          high
ff_cold    ff       1.98      −40          low
=========  =======  ========  ===========  =====================

4 Electrical characteristics
============================

Three views are given for each row. The extracted figures come from the
sign-off run ``signoff run signoff/orgbal.toml``, in which balun_core and
bias_mirror are their extracted layouts (capacitance only) and the self-test
blocks are schematics. The schematic figures come from the record run of
``make datasheet-runs`` (``signoff sim signoff/orgbal.toml ... --schematic``)
of the same revision. The model figures come from the Verilog-A model with the
parameters that the model bench fits at each corner in the sign-off run
(section 7). The model is the linear network of the balun, so it gives no
noise, current, stability or self-test figure. The table gives every row of the
specification and of the project at each corner, and n/a where a row holds at
tt alone.

========================  ===============  =========  =========  =========  =========  =========
Row                       Limit            View       tt         ss_hot     ss_cold    ff_cold
========================  ===============  =========  =========  =========  =========  =========
gain                      at least 12 dB   schematic  15.65      14.24      16.10      17.23
..                                         extracted  15.24      13.81      15.59      16.96
..                                         model      15.22      13.79      15.57      16.90
imbalance                 within +-1.5 dB  schematic  0.09       0.12       0.23       0.25
..                                         extracted  -0.15      -0.12      -0.07      0.15
..                                         model      -0.21      -0.17      -0.13      -0.04
phase                     within +-10 deg  schematic  1.96       1.40       3.25       0.44
..                                         extracted  -0.25      -1.01      0.87       -1.17
..                                         model      -0.10      -0.88      0.89       -1.10
s11                       at most -7 dB    schematic  -18.14     -20.09     -17.92     -12.10
..                                         extracted  -15.69     -16.37     -15.54     -11.51
..                                         model      -16.04     -16.53     -15.79     -11.77
nf                        at most 6 dB     schematic  3.40       4.28       2.81       2.89
..                                         extracted  3.46       4.39       2.88       2.89
supply_current            at most 13 mA    schematic  11.13      n/a        n/a        n/a
..                                         extracted  11.12      n/a        n/a        n/a
stability                 at least 1       schematic  1.33       1.38       1.32       1.34
..                                         extracted  1.22       1.24       1.21       1.24
offset_corners            within +-6 mV    schematic  0.00       0.00       0.02       -0.01
..                                         extracted  -0.01      0.00       0.00       -0.01
detect_pass               PASS (01)        schematic  PASS (01)  PASS (01)  PASS (01)  PASS (01)
..                                         extracted  PASS (01)  PASS (01)  PASS (01)  PASS (01)
detect_high               HIGH (10)        schematic  HIGH (10)  HIGH (10)  HIGH (10)  HIGH (10)
..                                         extracted  HIGH (10)  HIGH (10)  HIGH (10)  HIGH (10)
detect_low                LOW (11)         schematic  LOW (11)   LOW (11)   LOW (11)   LOW (11)
..                                         extracted  LOW (11)   LOW (11)   LOW (11)   LOW (11)
system_pass               PASS (01)        schematic  PASS (01)  PASS (01)  PASS (01)  PASS (01)
..                                         extracted  PASS (01)  PASS (01)  PASS (01)  PASS (01)
main_typical              at least 12 dB   schematic  15.84      n/a        n/a        n/a
..                                         extracted  15.47      n/a        n/a        n/a
main                      at least 12 dB   schematic  15.84      14.40      16.33      17.35
..                                         extracted  15.47      14.01      15.86      17.12
model_gain                within +-0.5 dB  schematic  -0.04      -0.03      -0.03      -0.08
..                                         extracted  -0.03      -0.03      -0.03      -0.07
..                                         model      -0.03      -0.03      -0.03      -0.07
nf_stretch (stretch)      at most 4.5 dB   schematic  3.40       n/a        n/a        n/a
..                                         extracted  3.46       n/a        n/a        n/a
imbalance_parallel_choke  within +-1.5 dB  schematic  0.23       0.25       0.37       0.52
..                                         extracted  0.04       0.07       0.10       0.43
phase_parallel_choke      within +-10 deg  schematic  2.00       1.44       3.32       0.47
..                                         extracted  -0.20      -0.96      0.95       -1.13
========================  ===============  =========  =========  =========  =========  =========

The mismatch rows run at tt with fixed seeds. The table gives the spread over
the samples, or how many samples return the right code. The schematic
mismatch run (``make datasheet-runs``) covers the ac and offset benches only.

====================  ===============  =======  ===========================================  =========================
Row                   Limit            Samples  Extracted core                               Schematic
====================  ===============  =======  ===========================================  =========================
imbalance_mismatch    within +-1.5 dB  30       -0.60 to +0.49                               -0.38 to +0.73
phase_mismatch        within +-10 deg  30       -1.11 to +1.26                               +1.26 to +2.52
offset                within +-6 mV    30       -3.89 to +4.28 at 3 sigma                    -3.84 to +3.98 at 3 sigma
detect_pass_mismatch  PASS (01)        30       29 of 30 (missed: 9 HIGH)                    not run
detect_high_mismatch  HIGH (10)        30       30 of 30                                     not run
detect_low_mismatch   LOW (11)         30       27 of 30 (missed: 9 PASS, 24 PASS, 30 PASS)  not run
system_pass_mismatch  PASS (01)        8        8 of 8                                       not run
====================  ===============  =======  ===========================================  =========================

Gain and S11 on the extracted core are plotted against frequency at the four
corners, from the ac bench of the sign-off run. The shaded band is 2.3 to
2.7 GHz.

.. image:: plot_gain_s11.png

Imbalance and phase error on the extracted core are plotted against frequency
at the four corners, from the same runs.

.. image:: plot_balance.png

The noise figure on the extracted core is plotted from 2.4 to 2.6 GHz, from
the noise bench of the sign-off run. The kit's MOS models give no
gate-resistance noise, and their flicker terms still add at 2.5 GHz, so the
figure leaves out the first and keeps the second.

.. image:: plot_nf.png

The two-tone IIP3 on the extracted core at tt comes from the iip3 bench of
the sign-off run, with tones at 2.495 and 2.505 GHz behind the 50 ohm port
and IM3 read from OUTP − OUTN. The table gives it at each level of
available power per tone, from the worse of the two IM3 products, and
fitted from the slope-1 and slope-3 lines.

====================  ==========
Level per tone (dBm)  IIP3 (dBm)
====================  ==========
-35.0                 +9.49
-27.5                 +9.17
-20.0                 +8.98
fitted                +9.21
====================  ==========

The fitted IIP3 is +9.21 dBm at 2.485 GHz and +10.15 dBm at
2.515 GHz. IM3 rises 3.07 and 3.07 dB per dB, and lies at
least 31.3 dB above the numerical floor of the spectrum.

5 Self-test
===========

When test_en rises, the sequencer runs the steps in the table, at 80 MHz. In
each decision window the comparator fires once every fourth cycle, and each
decision is the majority of three firings, each read two cycles after it
fires.

==================  ======  =====  =====  ============================  =====================
Step                det_en  att_a  att_b  Length                        Result
==================  ======  =====  =====  ============================  =====================
Settle A            1       1      0      28 cycles
Decide 1            1       1      0      12 cycles                     d1 = (A·0.841 > B)
Settle B            1       0      1      16 cycles
Decide 2            1       0      1      12 cycles                     d2 = (A > B·0.841)
Verdict             0       0      0      until test_en falls           done = 1
==================  ======  =====  =====  ============================  =====================

The verdict codes follow from the two decisions as the table gives. A is the
OUTP tap and B the OUTN tap, so the PASS window is ±1.5 dB of OUTP over OUTN.
With test_en rising at 40 ns, done rises at 926 ns. test_en falling or rst_n
low returns every output to idle at once.

========  =====  ==========  ====================================
d1        d2     verdict     Meaning
========  =====  ==========  ====================================
0         1      01 PASS     balance within ±1.5 dB
1         any    10 HIGH     OUTP more than 1.5 dB above OUTN
0         0      11 LOW      OUTP more than 1.5 dB below OUTN
1         0      00          no verdict (done still rises)
========  =====  ==========  ====================================

The deciding voltage is the comparator input difference at each decision. The
table gives it at each corner on the extracted core, for the whole circuit
with a −20 dBm tone (system bench) and for 63 mV tones of equal size at the
detector inputs (det bench), from the sign-off run. Its offset from the
detector pair and the comparator is in section 4 (offset rows).

======================  =============  =====  ======  =======  =======
Run                     Decision       tt     ss_hot  ss_cold  ff_cold
======================  =============  =====  ======  =======  =======
whole circuit, -20 dBm  Decide 1 (mV)  -5.28  -3.33   -6.49    -4.62
..                      Decide 2 (mV)  +4.17  +2.73   +5.57    +5.48
det, 63 mV tones, 0 dB  Decide 1 (mV)  -2.76  -2.00   -3.58    -2.67
..                      Decide 2 (mV)  +2.93  +2.45   +3.27    +3.42
======================  =============  =====  ======  =======  =======

The deciding voltages are plotted against the step between the two detector
inputs (delta_db, the OUTP side over the 63 mV OUTN side), from the det bench
on the extracted core in the record run of ``make datasheet-runs``
(``signoff sim signoff/orgbal.toml det --at delta_db=...``). Decide 1 crosses
zero near +1.5 dB and Decide 2 near −1.5 dB.

.. image:: plot_deciding.png

The codes of the same runs are given in the table.

=============  ===========  =========
delta_db (dB)  ss_hot code  tt code
=============  ===========  =========
-3             LOW (11)     LOW (11)
-2             LOW (11)     LOW (11)
-1.5           LOW (11)     PASS (01)
-1             PASS (01)    PASS (01)
+0             PASS (01)    PASS (01)
+1             PASS (01)    PASS (01)
+1.5           HIGH (10)    HIGH (10)
+2             HIGH (10)    HIGH (10)
+3             HIGH (10)    HIGH (10)
=============  ===========  =========

6 Layout
========

balun_core and bias_mirror are drawn by Magic Tcl scripts (layout/) from the
kit's device generators. The table gives their area and extracted wiring
capacitance, and the DRC and LVS results of ``signoff run
signoff/orgbal_core.toml`` (verdict PASS). On that configuration's
own bench (the two drawn blocks with their loads) the gain is 15.25 dB at tt, 13.81 dB at ss_hot, 15.59 dB at ss_cold, 16.96 dB at ff_cold.

===========  ==========  =====================  ====  ====
Block        Area (um2)  Extracted wiring (fF)  DRC   LVS
===========  ==========  =====================  ====  ====
balun_core   10640       756                    pass  pass
bias_mirror  5253        632                    pass  pass
===========  ==========  =====================  ====  ====

The pictures show balun_core and bias_mirror (``make layout-pictures``).

.. image:: balun_core.png

.. image:: bias_mirror.png

7 Model
=======

The Verilog-A model model/orgbal_balun.va is the linear network of the die
(balun_core, bias_mirror and the self-test taps) between RFIN, OUTP and OUTN.
The input is gin + jω·cin. The CG branch drives OUTP with −gm1·vin/(1 + jω·tau1)
and the CS branch drives OUTN with k·gm2·vin/(1 + jω·tau2), both referred to
the pin voltage vin. Each output has its conductance and capacitance and sits
at its operating level, so that the mixer gates are biased as in the
application. The balance in its parameters is gm1/goutp against k·gm2/goutn.

The model bench (``python3 -m orgbal.model bench``) simulates the blocks at
each corner with one pin driven and the other two at AC ground, fits the
parameters from 2.2 to 2.8 GHz, simulates the model in the same application
circuit, and prints the difference of the two differential gains at 2.5 GHz.
The table gives the parameters and that difference at each corner, on the
extracted core, from the sign-off run.

====================================  ====  ======  ======  =======  =======
Parameter                             Unit  tt      ss_hot  ss_cold  ff_cold
====================================  ====  ======  ======  =======  =======
Input conductance gin                 mS    23.0    20.5    23.0     31.9
Input capacitance cin                 fF    560.0   562.2   572.5    552.7
CG transadmittance gm1, pin-referred  mS    21.6    19.1    21.7     30.3
CG delay tau1                         ps    7.661   9.646   8.532    5.135
Coupling ratio k to M2's gate               0.900   0.891   0.909    0.887
CS transconductance gm2 behind k      mS    72.5    63.7    71.8     102.6
CS delay tau2                         ps    8.755   10.8    9.527    5.977
OUTP conductance goutp                mS    6.076   6.517   5.564    7.499
OUTP capacitance coutp                fF    233.5   225.3   247.3    223.8
OUTP level voutp                      V     1.436   1.309   1.282    1.612
OUTN conductance goutn                mS    18.1    19.3    16.4     22.8
OUTN capacitance coutn                fF    722.6   666.6   779.9    683.8
OUTN level voutn                      V     1.332   1.222   1.185    1.499
Pin-referred balance, unloaded        dB    -0.113  -0.014  -0.139   0.111
Largest fit residual                  %     0.268   0.232   0.342    0.159
Reverse over forward transadmittance  %     0.354   0.247   0.232    0.824
Transistor gain at 2.5 GHz            dB    15.5    14.0    15.9     17.1
Model gain at 2.5 GHz                 dB    15.4    14.0    15.8     17.1
Model less transistors (err_db)       dB    -0.030  -0.028  -0.027   -0.071
====================================  ====  ======  ======  =======  =======

8 Sequencer
===========

orgbal_seq is checked by a self-checking Icarus testbench around behavioural
models of the detector pair and the comparator, and by a reset test with every
input unknown before reset. It goes through the stock OpenROAD flow on
sky130hd at 80 MHz, with the slow and fast corners and a 5% derate. The table
gives the rows of the sign-off run.

===============  =============  ======
Row              Limit          Figure
===============  =============  ======
sequencer_bench  at most 0      0
sequencer_reset  at most 0      0
flow_routed      at most 0      0
flow_setup       at least 0 ns  6.2641
flow_hold        at least 0 ns  0.1636
===============  =============  ======

The routed block's slack at each corner and its size are given in the
table, from the same flow run.

======================  ========
Figure                  Value
======================  ========
Setup slack, slow (ns)  +6.26
Setup slack, fast (ns)  +9.26
Hold slack, slow (ns)   +0.66
Hold slack, fast (ns)   +0.16
Cells (flops)           147 (24)
Cell area (um2)         1460
Core area (um2)         2758
Die area (um2)          3336
======================  ========

The picture shows the routed block (``make flow-picture``).

.. image:: orgbal_seq.png

9 Open items
============

The items in the table are not met or not built, with their reasons, as
``signoff/pending`` lists them.

================================  =================================================================================================================================================================================================================================================================================================================================================================================
Item                              Reason
================================  =================================================================================================================================================================================================================================================================================================================================================================================
orgbal:spec:detect_pass_mismatch  missed: sample 9 of 30 at tt returns HIGH (code 2) on the 0 dB pair, deciding voltage -0.39 mV at Decide 1; the 1.5 dB steps sit about 2.8 mV from zero against 1.2 mV sigma of the detector pair and comparator, so about one sample in 50 falls over; attempts at the detector conversion and the offset are in the design notes, section 5
orgbal:spec:detect_low_mismatch   missed: samples 9, 24 and 30 of 30 at tt return PASS on the -3 dB pair, deciding voltages -0.02, +0.27 and -0.18 mV at Decide 2 (mean -2.5 mV, sigma 1.2 mV); the detector pair's threshold mismatch (about 1.25 mV sigma) sets it, and three attempts at the conversion (smaller bleed, wider detector, larger hold) are recorded in the design notes, section 5
datasheet                         not built yet: the datasheet
target_offset                     missed design target after three recorded attempts: 4.28 mV at 3 sigma (extracted bias_mirror, sign-off run) and 3.98 mV on the schematic, against 2.4 mV; the comparator reached 0.37 mV sigma and the detector pair's 1.25 mV sigma dominates (design notes, sections 5.1 and 7.6)
target_conversion                 missed design target after three recorded attempts: detector conversion of a 1.5 dB step 0.39 at the gate (0.24 from the tap) against 0.4; the detector already runs in weak inversion, and a smaller bleed or larger hold misses the Settle B window (design notes, section 5.2)
target_kickback                   missed design target: 0.50 mV change between firings at ss_cold with the +3 dB pair (0.34 mV at tt) against 0.3 mV, in decisions 5 to 15 mV from zero; decisions within 3 mV of zero change by 0.27 mV at most (design notes, section 7.4)
target_imbalance_pchoke           missed design target: +0.43 dB imbalance at ff_cold with the choke's loss in parallel against the +-0.3 dB centring target (row limit 1.5 dB, met); RFIN sits 45 mV lower, which gives M1 more Vds than its replica (design notes, section 4.4)
tool-view-label                   tool: signoff prints "met on the schematic" and writes netlist "schematic" in spec/values.csv for every row whose bench holds any schematic cell, although balun_core and bias_mirror are simulated from their extracted netlists (each run's cells.spice marks them "extracted by Magic"); the README and the datasheet name each figure's view from signoff/orgbal.toml instead
================================  =================================================================================================================================================================================================================================================================================================================================================================================
