# orgbal

orgbal is a broadband active balun for the 2.3 to 2.7 GHz receive path of a
SKY130 WiMAX transceiver. It turns the single-ended 50 ohm antenna input into
balanced drive for the switch gates of a passive mixer, with at least 12 dB of
differential gain and no transformer. A common-gate device (M1) takes the input
at its source and gives OUTP. A common-source device (M2), AC-coupled to the
same pin, gives OUTN. Each has a cascode of its own size with its gate on VDD,
so ro drops out of both gains. When R1/Rin = k*gm2*R2, the two gains are equal
and the channel noise of M1 cancels at the differential output. The technique
follows Common-Gate with Common-Source Active Balun Circuit Small-Signal
Analysis in CMOS Technology (Gomez, De Leon and Hizon, 2019), section II. The
balance is referred to the pin voltage here, because the article's eq. (13)
equates a source-referred with a gate-referred gain and so carries a spurious
factor of 2. A production test mode compares the two output amplitudes with
matched peak detectors and a StrongARM comparator, under a SystemVerilog
sequencer, and returns PASS, HIGH or LOW. A small cascoded tap amplifier on
each output, on in test mode only, drives each detector's switchable divider,
so the detectors see about three times the tap amplitude while each output
carries only about 75 fF of self-test load. Nothing is trimmed.

```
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
     OUTP --+-- quad load                 OUTN --+-- quad load
            +-- tap_amp_pair A -- cap_div A -+   +-- tap_amp_pair B -- cap_div B -+
                         peak_det_pair A -+   |             peak_det_pair B -+
                                         |       |                            |
                                         +-------+---- sa_comp (INP, INN) ----+--> CMP_OUT
  bias_mirror: IREF -> VG1, VG2, VTB, VCS, and VCAS, VBD, IBLEED while DET_EN is high
  orgbal_seq (d_cosim): clk rst_n test_en cmp -> det_en att_a att_b cmp_en done verdict[1:0]
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design notes
(doc/design_notes.rst), the design review (doc/design_review.rst) and the
crossings record (doc/crossings.rst) hold the rest of the design record.

## 1 Results

Every analog block is drawn (section 4): balun_core, bias_mirror, the tap
amplifier pair, the two dividers, the detector pair and the comparator. Every
bench of `signoff/orgbal.toml` simulates their extracted netlists
(capacitance only, with the parallel fingers of Magic's extraction merged by
`make extracted`), and the wiring between the blocks is a capacitance from
the floorplan of section 4. The table gives each row at each corner as two
figures: first the extracted blocks, from the sign-off run `signoff run
signoff/orgbal.toml`, which ends `SIGNOFF PASS`, then the schematics of the
same revision, from the record run of `make datasheet-runs` (`signoff sim
signoff/orgbal.toml ac ac_pchoke noise idd idd_test stab main offset det
system --schematic --samples 0`). The schematics carry no wiring estimate
inside the six blocks, because the extraction replaced it, so they read
better than a schematic with Cw: most of all the self-test, whose deciding
voltage is about half the schematic's once drawn. Cbal was set for the
extracted core, so the schematic's phase sits 3 to 6 degrees higher.
signoff labels these rows `met on the schematic` because their benches also
hold the kit's standard cells (the control buffers and the comparator's clock
gate), which it simulates from the kit's SPICE.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Differential gain, least over the band (dB) | at least 12 | 16.19 / 16.60 | 14.64 / 15.03 | 16.83 / 17.31 | 17.56 / 17.87 |
| Gain imbalance, signed worst (dB) | within 1.5 | -0.23 / 0.10 | -0.21 / 0.11 | -0.12 / 0.30 | 0.02 / 0.16 |
| Phase error, signed worst (deg) | within 10 | -1.84 / 4.15 | -3.18 / 3.40 | -1.03 / 5.98 | -2.25 / 2.23 |
| S11, greatest over the band (dB) | at most -7 | -15.2 / -18.0 | -15.7 / -19.8 | -15.0 / -17.8 | -11.5 / -12.1 |
| Noise figure at 2.5 GHz (dB) | at most 6 | 3.45 / 3.35 | 4.35 / 4.22 | 2.87 / 2.77 | 2.90 / 2.85 |
| Supply current, normal mode (mA) | at most 13, tt only | 11.04 / 11.08 | (10.45) | (9.21) | (13.56) |
| Supply current added in test mode (mA, project row) | at most 6, tt only | 2.11 / 2.09 | (2.05) | (2.09) | (2.10) |
| Stability, least mu from 0.1 to 20 GHz | at least 1 | 1.25 / 1.45 | 1.28 / 1.53 | 1.22 / 1.42 | 1.32 / 1.52 |
| Offset, detector pair and comparator (mV) | within 6 | 0.22 / 0.03 | 0.38 / 0.03 | 0.81 / -0.01 | 0.33 / 0.06 |
| det code at 0, +3 and -3 dB | 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 |
| det deciding voltage per dB at the window edges (mV/dB) | target 6 (tt), 5 (ss_hot) | 6.10 / 11.31 | 3.20 / 6.14 | 8.18 / 14.94 | 6.37 / 11.05 |
| Whole circuit self-test at -20 dBm (code) | 1 (PASS) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| Whole circuit gain of the fundamental at -30 dBm (dB) | at least 12 | 16.33 / 16.70 | 14.77 / 15.11 | 17.00 / 17.42 | 17.66 / 17.93 |
| Imbalance with the choke loss in parallel (dB) | within 1.5 | -0.08 / 0.24 | -0.09 / 0.24 | 0.04 / 0.44 | 0.29 / 0.43 |
| Phase error with the choke loss in parallel (deg) | within 10 | -1.79 / 4.18 | -3.13 / 3.44 | -0.95 / 6.05 | -2.22 / 2.26 |
| Core alone, gain (dB), `signoff run signoff/orgbal_core.toml` | at least 12 | 16.31 | 14.71 | 16.92 | 17.68 |
| Model gain less the transistors' at 2.5 GHz (dB) | within 0.5 | -0.03 | -0.03 | -0.03 | -0.07 |

Rows with one figure give the extracted blocks alone. The supply currents
in parentheses hold no row, because their rows hold at tt only; they are
extracted figures from the idd record runs of `make datasheet-runs` (normal
mode) and from `signoff sim signoff/orgbal.toml idd_test` at each corner
(test mode). The deciding voltage per dB is mv_per_db of the det bench at the
0 dB pair. The core-alone row comes from `signoff run
signoff/orgbal_core.toml`, whose bench loads the extracted core with the tap
amplifier pair, dividers and detectors as schematics. The model row is the
model's gain less the extracted transistors' gain, from the model bench of
the sign-off run (`python3 -m orgbal.model bench`), which fits the Verilog-A
model to the extracted blocks' AC runs at each corner. The sequencer rows
hold at tt alone: the seq bench counts 0 failures and 0 unknown outputs after
reset, and the flow bench routes orgbal_seq with 0 violations, +6.26 ns of
setup slack (slow corner) and +0.16 ns of hold slack (fast corner). The
two-tone IIP3 of the extracted core at tt is +9.29 dBm (stretch row, at least
-5 dBm), from the iip3 bench of the sign-off run, which `make iip3` runs
alone.

The mismatch rows run at tt with 30 fixed-seed samples, and the whole
circuit at tt and ss_hot with 8 each. The table gives each over its samples.

| Row | Limit | Extracted blocks (sign-off run) | Schematic |
|---|---|---|---|
| Imbalance under mismatch (dB) | within 1.5 | -0.61 to +0.36 | -0.43 to +0.77 |
| Phase error under mismatch (deg) | within 10 | -2.84 to -1.51 | +3.59 to +4.62 |
| Offset at 3 sigma (mV) | within 6 | -4.83 to +5.15 | -3.34 to +5.15 |
| det at 0 dB, PASS in every sample | 1 | 30 of 30 | not run |
| det at +3 dB, HIGH in every sample | 2 | 30 of 30 | not run |
| det at -3 dB, LOW in every sample | 3 | 30 of 30 | not run |
| Whole circuit PASS in every sample, tt and ss_hot (project row) | 1 | 16 of 16 | not run |

The schematic mismatch figures come from `signoff sim signoff/orgbal.toml ac
offset --schematic --samples 30 --corner tt`. The offset sigma of the
sign-off draw is 1.66 mV, 1.46 mV of it from the detector pair and 0.57 mV
from the comparator. The weakest det decisions are Decide 2 of the 0 dB pair
(8.62 mV of mean and 1.68 mV of sigma over the 30 samples at tt, least
4.67 mV) and Decide 2 of the -3 dB pair (-8.22 mV, 1.78 mV, least -4.85 mV).
Without mismatch the least decision is 7.67 mV at tt and 4.72 mV at ss_hot,
so the self-test decides by 4.6 offset sigma at tt and 2.8 at ss_hot, under
the targets of 5 and 4. In the whole circuit at -20 dBm the least deciding
voltage is 5.61 mV (ss_hot, Decide 2, target 8 mV), and 3.11 mV in the
samples of system_pass_mismatch, which all return PASS. The drawn loads on
the tap amplifier's output and the rectifier's gate take 44 to 46% of the
deciding voltage against the schematics (design notes, section 17.3). The
OUTP to OUTN ratio at the taps moves by 0.023 dB at most when test mode
starts, and the comparator's input common mode is at most 305 mV at the
corners and 340 mV at the crossings. Without mismatch the PASS window's edges lie at +1.36 to +1.75 dB and -1.24 to -1.53 dB with 63 mV taps, and at +1.57 to beyond +2.07 dB and -1.37 to -1.77 dB with 100 mV taps (doc/edges.rst, `make edges`): the divider's step follows the MIM corner, and the tap amplifier of the larger tap compresses more. Under mismatch the offset of the detector pair and comparator moves both edges the same way, by the offset over the deciding voltage per dB: at the 3-sigma offset of datasheet section 4 (5.15 mV over 6.10 and 3.20 mV/dB, extracted blocks, sign-off run) about 0.8 dB at tt and 1.6 dB at ss_hot. The stretch noise figure is met
at tt (3.45 dB against 4.5 dB). With the estimated resistance of the drawn
gate fingers, which the kit's models leave out, it was 3.71 dB at tt and
4.54 dB at ss_hot in the tap amplifier revision (design notes, section
11.6); the core is unchanged and the figure without it rose by 0.04 dB, so
about 3.75 and 4.58 dB (estimate). Every crossing of the corners meets every
row, the least gain 13.62 dB at ff, 85 C, 1.62 V with passives low
(doc/crossings.rst, from `make crossings`).

`signoff run signoff/orgbal.toml`, `signoff run signoff/orgbal_core.toml`
and `signoff run signoff/orgbal_selftest.toml` end `SIGNOFF PASS`. For the
two configurations of drawn blocks, DRC (KLayout and Magic) and LVS are clean
for every block, every row is met at every corner, and each layout fault is
caught by LVS. The design targets that are still missed, and the CI time, are
listed in `signoff/pending`.

## 2 Set-up

Two commands are needed, each from the project's root:

| Purpose | Command |
|---|---|
| Main job: build, then sign off every configuration in signoff/ | `python3 -m pip install -r requirements.txt && make build && make signoff` |
| Tests: measurement, model fit, flow figures, hand equations, gate resistance, stability, crossings record, datasheet tables, merging of extracted fingers, floorplan estimates, the sequencer testbench and its reset test | `make test` |

`.ci/run` installs the packages, runs both and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this workplace (see
`signoff help`). It judges the benches against the locked specification rows in
`signoff/orgbal.limits.toml`. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, with its reason. The other tools are ngspice 45 with XSPICE
d_cosim, OpenVAF for the Verilog-A model, Icarus Verilog 13, Magic 8.3 for the
layouts, the OpenROAD flow scripts under `$FLOW_HOME` (with Yosys and KLayout)
for the sequencer, Python 3.11 with numpy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Outside CI, `make crossings` writes doc/crossings.rst, and `make
datasheet-runs` and `make datasheet` write doc/datasheet.rst and its plots,
which need matplotlib (`python3 -m pip install -r requirements-doc.txt`).

## 3 Hand equations against simulation

`make hand` runs `python3 -m orgbal.handcheck`, which simulates orgbal_afe at tt
in normal mode with plain ngspice and evaluates `orgbal/hand.py` with the
simulated operating point, R1, R2, k and output loads. Both branches are
cascoded, so the hand model drives each output through the cascode's input
impedance and the balance is R1/Rin = k*gm2*R2 to within the cascodes' small
output conductance. The tables below are its output (schematic, in which the
two drawn blocks no longer carry wiring estimates).

Operating point: gm1 19.70 mS, gmb1 3.00 mS, gds1 1.114 mS, gm2 77.62 mS, gds2 4.219 mS, gm of the cascodes 19.7 and 76.3 mS, R1 170.2 ohm, R2 56.7 ohm, replica path 1.05 mS, k 0.922, C(OUTP) 129 fF, C(OUTN) 477 fF, G(OUTP) 0.01 mS, G(OUTN) 0.18 mS beyond R1, R2 and the cascodes.

| Quantity at 2.5 GHz              | Unit     |     Hand | Simulated |
|----------------------------------|----------|----------|-----------|
| OUTP over the pin                | dB       |    11.16 |     10.77 |
| OUTN over the pin                | dB       |    10.86 |     10.67 |
| Differential gain                | dB       |    17.03 |     16.73 |
| Imbalance                        | dB       |     0.30 |      0.10 |
| Phase error                      | deg      |     3.73 |      4.44 |
| Input resistance                 | ohm      |    41.89 |     41.77 |
| S11                              | dB       |   -21.08 |    -19.01 |
| M1 channel noise at OUTP         | nV/rtHz  |     1.41 |      1.64 |
| M1 channel noise at OUTP-OUTN    | nV/rtHz  |     0.17 |      0.40 |
| M1 noise cancelled at OUTP-OUTN  | dB       |   -18.52 |    -12.19 |
| Noise figure                     | dB       |     2.47 |      3.36 |

The gains agree within 0.4 dB, the imbalance within 0.2 dB, the phase within
0.8 degree and the input resistance within 0.2 ohm. On the schematic the
phase sits near 4 degrees, and the extracted core near 0 degrees, because
Cbal was set for the extracted core. The hand model takes the input node as
real, while the simulated node keeps some reactance (S11 of -19 dB rather
than -21 dB), so M1's noise reaches OUTN a few degrees off its path to OUTP
and cancels by 12 dB rather than 18 dB. The noise factor above 1 splits by
source as follows.

| Noise factor above 1, 2.5 GHz    |     Hand | Simulated |
|----------------------------------|----------|-----------|
| M2 channel                       |    0.336 |     0.524 |
| M2 flicker                       |    0.000 |     0.077 |
| R1                               |    0.271 |     0.313 |
| R2                               |    0.084 |     0.095 |
| M1                               |    0.003 |     0.024 |
| Replica path and choke loss      |    0.074 |     0.081 |
| Everything else                  |    0.000 |     0.052 |
| Total                            |    0.768 |     1.165 |

The kit's nfet makes about 1.6 times the channel noise of the hand model
(gamma of 1), and its flicker terms still add at 2.5 GHz (M2 flicker). The hand
noise figure also leaves out the bias devices and the self-test taps. Every
poly resistor makes noise in `.noise`, and the same run prints each resistor's
share at the differential output (R1 units about 0.91 nV/rtHz each, R2 0.87).

## 4 Layout

Every analog block is drawn by a Magic Tcl script in layout/ from the kit's
device generators, wired with the helpers of layout/draw.tcl, and `make
layout` writes their GDS under build/layout. The two tap amplifiers and the
two detectors are drawn as matched pair cells (tap_amp_pair, peak_det_pair),
and each path has its own divider. The table gives each block's area from
`signoff run signoff/orgbal_core.toml` and `signoff run
signoff/orgbal_selftest.toml`, with its matching.

| Block | Area (um2) | Matching |
|---|---|---|
| balun_core | 11516 | R1 and R2 from equal resistor units |
| bias_mirror | 10367 | the balun mirror's devices on one centroid |
| tap_amp_pair | 11973 | input devices, current sources and loads A B B A with end dummies |
| cap_div (each) | 2813 | 12 Ca and 4 Cb units of 2.37 um, Ca's halves either side of Cb |
| peak_det_pair | 6332 | rectifiers in mirrored p-well pockets, bleed sinks A A B B B B A A |
| sa_comp | 4588 | input pair (ABBA) x 7 AB in four rows with reversed halves, latch A B B A |

The self-test configuration holds a row on each drawn block alone: the
amplifiers' gain ratio (within 0.1 dB), the divider's step at tt and the
balance of its load in its two states, the detectors' conversion and pair
difference, and the comparator's decision time at 1 mV (at most 6 ns). The
wiring between the blocks is a capacitance in the level netlists, from the
floorplan below (`python3 -m orgbal.floorplan`): 10.6 fF on each balun
output to the tap amplifiers, 5.9 fF to each divider, 3.1 fF to each
rectifier gate and 6.9 fF to each comparator input, equal on the two paths.
The drawn resistance of each block's signal path is computed from its
geometry in the design notes (sections 11.7, 12.4, 13.4, 14.3, 15.4 and
16.2). The pictures below are written by `make layout-pictures`
(layout/picture.py).

![floorplan](doc/floorplan.png)

![balun_core](doc/balun_core.png)

![bias_mirror](doc/bias_mirror.png)

![tap_amp_pair](doc/tap_amp_pair.png)

![cap_div](doc/cap_div.png)

![peak_det_pair](doc/peak_det_pair.png)

![sa_comp](doc/sa_comp.png)

## 5 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per analog block (balun_core, bias_mirror, tap_amp_pair, cap_div, peak_det_pair, sa_comp), and the levels orgbal_selftest and orgbal_afe |
| layout/ | Magic Tcl scripts that draw the six analog blocks, their drawing helpers and the picture script |
| rtl/, tb/ | the sequencer, its Icarus testbench and reset test, and its d_cosim wrapper |
| model/ | the Verilog-A model of the balun |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks named as the specification rows name them, and the application fixtures |
| orgbal/ | hand equations, sizing, tracking, crossings, window edges, the floorplan, the merging of extracted fingers, operating-point table generator, the measurement code and its wrdata reader, the corner list, the model fit, the gate resistance estimate, the seq and flow figures and the datasheet generator |
| tests/ | tests of the measurement, the hand equations and the crossings record, test cases, and the planted faults |
| signoff/ | the three configurations, the locked limits and the pending list |
| doc/ | datasheet and its template, design review, design notes, crossings record, window edges record, plots and layout pictures |
