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
carries only about 64 fF of self-test load. Nothing is trimmed.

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
            +-- tap_amp A -- cap_div A --+       +-- tap_amp B -- cap_div B --+
                             peak_det A -+       |                peak_det B -+
                                         |       |                            |
                                         +-------+---- sa_comp (INP, INN) ----+--> CMP_OUT
  bias_mirror: IREF -> VG1, VG2, VTB, VCS, and VCAS, VBD, IBLEED while DET_EN is high
  orgbal_seq (d_cosim): clk rst_n test_en cmp -> det_en att_a att_b cmp_en done verdict[1:0]
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design notes
(doc/design_notes.rst), the design review (doc/design_review.rst) and the
crossings record (doc/crossings.rst) hold the rest of the design record.

## 1 Results

balun_core and bias_mirror are drawn (section 4), and every bench of
`signoff/orgbal.toml` simulates their extracted netlists, with capacitance only.
The other blocks are schematics with estimated wiring capacitance. The table
gives each row at each corner as two figures: first the extracted core, from
the sign-off run `signoff run signoff/orgbal.toml`, then the schematic of the
same revision, from `signoff sim signoff/orgbal.toml ac ac_pchoke noise idd stab
main offset det system --schematic --samples 0`. The schematic figures carry no
wiring estimate for the two drawn blocks, because the extraction replaced it,
so they read slightly better than a schematic with Cw.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Differential gain, least over the band (dB) | at least 12 | 15.24 / 15.65 | 13.82 / 14.25 | 15.59 / 16.10 | 16.96 / 17.23 |
| Gain imbalance, signed worst (dB) | within 1.5 | -0.15 / 0.09 | -0.12 / 0.12 | -0.07 / 0.23 | 0.15 / 0.25 |
| Phase error, signed worst (deg) | within 10 | -0.25 / 1.96 | -1.01 / 1.40 | 0.87 / 3.25 | -1.17 / 0.44 |
| S11, greatest over the band (dB) | at most -7 | -15.7 / -18.1 | -16.4 / -20.1 | -15.5 / -17.9 | -11.5 / -12.1 |
| Noise figure at 2.5 GHz (dB) | at most 6 | 3.46 / 3.40 | 4.39 / 4.28 | 2.88 / 2.81 | 2.89 / 2.89 |
| Supply current, normal mode (mA) | at most 13, tt only | 11.12 / 11.13 | (10.32 / 10.44) | (9.41 / 9.57) | (13.73 / 13.54) |
| Stability, least mu from 0.1 to 20 GHz | at least 1 | 1.22 / 1.33 | 1.24 / 1.38 | 1.21 / 1.32 | 1.25 / 1.34 |
| Offset, detector pair and comparator (mV) | within 6 | -0.01 / 0.00 | 0.00 / 0.00 | 0.01 / 0.02 | -0.01 / -0.01 |
| det code at 0, +3 and -3 dB | 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 | 1, 2, 3 / 1, 2, 3 |
| det deciding voltage per dB at the window edges (mV/dB) | target 3.5 (tt), 3.0 (ss_hot) | 1.90 / 1.90 | 1.49 / 1.49 | 2.29 / 2.29 | 2.03 / 2.03 |
| Whole circuit self-test at -20 dBm (code) | 1 (PASS) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| Whole circuit gain of the fundamental at -30 dBm (dB) | at least 12 | 15.48 / 15.84 | 14.01 / 14.40 | 15.86 / 16.33 | 17.12 / 17.35 |
| Imbalance with the choke loss in parallel (dB) | within 1.5 | 0.04 / 0.23 | 0.07 / 0.25 | 0.10 / 0.37 | 0.43 / 0.52 |
| Phase error with the choke loss in parallel (deg) | within 10 | -0.20 / 2.00 | -0.96 / 1.44 | 0.95 / 3.32 | -1.13 / 0.48 |
| Core alone, gain (dB), `signoff run signoff/orgbal_core.toml` | at least 12 | 15.25 | 13.81 | 15.59 | 16.96 |
| Model gain less the transistors' at 2.5 GHz (dB) | within 0.5 | -0.03 / -0.04 | -0.03 / -0.03 | -0.03 / -0.03 | -0.07 / -0.08 |

The supply current outside tt is informative, in parentheses, from the idd
record runs of `make datasheet-runs`, because its row holds at tt only. The
deciding voltage per dB is mv_per_db of the det bench at the 0 dB pair.

The model row comes from the model bench (`python3 -m orgbal.model bench`),
which fits the Verilog-A model to the blocks' AC runs at each corner and
compares the two gains; its figures here are from `signoff sim
signoff/orgbal.toml model -j 2`, with and without `--schematic`. The
sequencer rows hold at tt alone: the seq bench counts 0 failures and 0
unknown outputs after reset, and the flow bench routes orgbal_seq with 0
violations, +6.26 ns of setup slack (slow corner) and +0.16 ns of hold slack
(fast corner), from `signoff sim signoff/orgbal.toml seq flow --corner tt`.
The two-tone IIP3 of the extracted core at tt is +9.21 dBm (stretch row, at
least -5 dBm), from `make iip3`, which runs the iip3 bench of the sign-off.

The mismatch rows run at tt with 30 fixed-seed samples, and the whole
circuit at tt and ss_hot with 8 each. The table gives each over its samples.

| Row | Limit | Extracted core (sign-off run) | Schematic |
|---|---|---|---|
| Imbalance under mismatch (dB) | within 1.5 | -0.60 to +0.49 | -0.38 to +0.73 |
| Phase error under mismatch (deg) | within 10 | -1.11 to +1.26 | +1.26 to +2.52 |
| Offset at 3 sigma (mV) | within 6 | -3.89 to +4.28 | -3.84 to +3.98 |
| det at 0 dB, PASS in every sample | 1 | 29 of 30 (sample 9 HIGH) | not run |
| det at +3 dB, HIGH in every sample | 2 | 30 of 30 | not run |
| det at -3 dB, LOW in every sample | 3 | 27 of 30 (samples 9, 24, 30 PASS) | not run |
| Whole circuit PASS in every sample, tt and ss_hot (project row) | 1 | 16 of 16 | not run |

The schematic mismatch figures come from `signoff sim signoff/orgbal.toml ac
offset --schematic --samples 30 --corner tt`. The det rows were not rerun on the
schematic at this revision, because their only drawn block, bias_mirror,
sets common bias alone. In the whole circuit at -20 dBm the least deciding
voltage at the comparator is 2.74 mV (ss_hot, Decide 2) and at least 4.19 mV at
the other corners. Under mismatch it falls to 0.58 mV in sample 1 at ss_hot,
which still returns PASS. The OUTP to OUTN ratio at
the taps moves by 0.035 dB at most when test mode starts. The stretch noise
figure is met at tt (3.46 dB against 4.5 dB). With the estimated resistance of
the drawn gate fingers, which the kit's models leave out, it is 4.37 dB at tt
and 5.07 dB at ss_hot (design notes, section 6.8). Every crossing of the
corners meets every row (doc/crossings.rst, from `make crossings`).

Two det mismatch rows fail. The weakest decision at tt is 2.34 mV (the -3 dB
pair) against 1.36 mV of offset sigma on the sign-off draw, so one to three
samples of 30 fall over. The drawn detector channel sits at the optimum of
decision over sigma for its tap load, and the target of 3.3 sigma is out of
reach in this architecture (design notes, section 9, with the figure of merit
and five recorded attempts). The rows stand in `signoff/pending` with the
other open items, so `signoff run signoff/orgbal.toml` ends `SIGNOFF OPEN`. `signoff run
signoff/orgbal_core.toml` ends `SIGNOFF PASS`: DRC (KLayout and Magic) and LVS
are clean for both blocks, core_gain is met at every corner, and the layout
fault is caught by LVS.

## 2 Set-up

Two commands are needed, each from the project's root:

| Purpose | Command |
|---|---|
| Main job: build, then sign off every configuration in signoff/ | `python3 -m pip install -r requirements.txt && make build && make signoff` |
| Tests: measurement, model fit, flow figures, hand equations, gate resistance, stability, crossings record, datasheet tables, the sequencer testbench and its reset test | `make test` |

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

Operating point: gm1 19.70 mS, gmb1 3.00 mS, gds1 1.114 mS, gm2 77.62 mS, gds2 4.219 mS, gm of the cascodes 19.7 and 76.3 mS, R1 170.2 ohm, R2 56.7 ohm, replica path 1.05 mS, k 0.903, C(OUTP) 220 fF, C(OUTN) 696 fF, G(OUTP) 0.11 mS, G(OUTN) 0.29 mS beyond R1, R2 and the cascodes.

| Quantity at 2.5 GHz              | Unit     |     Hand | Simulated |
|----------------------------------|----------|----------|-----------|
| OUTP over the pin                | dB       |    10.26 |      9.86 |
| OUTN over the pin                | dB       |     9.97 |      9.78 |
| Differential gain                | dB       |    16.14 |     15.84 |
| Imbalance                        | dB       |     0.29 |      0.08 |
| Phase error                      | deg      |     1.27 |      1.83 |
| Input resistance                 | ohm      |    41.89 |     41.75 |
| S11                              | dB       |   -21.08 |    -19.11 |
| M1 channel noise at OUTP         | nV/rtHz  |     1.27 |      1.48 |
| M1 channel noise at OUTP-OUTN    | nV/rtHz  |     0.16 |      0.29 |
| M1 noise cancelled at OUTP-OUTN  | dB       |   -17.87 |    -14.14 |
| Noise figure                     | dB       |     2.48 |      3.40 |

The gains agree within 0.4 dB, the imbalance within 0.3 dB, the phase within
0.6 degree and the input resistance within 0.2 ohm. The hand model takes the
input node as real, while the simulated node keeps some reactance (S11 of
-19 dB rather than -21 dB), so M1's noise reaches OUTN a few degrees off its
path to OUTP and cancels by 14 dB rather than 18 dB. The noise factor above 1
splits by source as follows.

| Noise factor above 1, 2.5 GHz    |     Hand | Simulated |
|----------------------------------|----------|-----------|
| M2 channel                       |    0.343 |     0.543 |
| M2 flicker                       |    0.000 |     0.080 |
| R1                               |    0.264 |     0.312 |
| R2                               |    0.086 |     0.099 |
| M1                               |    0.003 |     0.015 |
| Replica path and choke loss      |    0.074 |     0.080 |
| Everything else                  |    0.000 |     0.058 |
| Total                            |    0.770 |     1.188 |

The kit's nfet makes about 1.6 times the channel noise of the hand model
(gamma of 1), and its flicker terms still add at 2.5 GHz (M2 flicker). The hand
noise figure also leaves out the bias devices and the self-test taps. Every
poly resistor makes noise in `.noise`, and the same run prints each resistor's
share at the differential output (R1 units and R2 about 0.81 nV/rtHz each).

## 4 Layout

balun_core (10640 um2) and bias_mirror (5253 um2) are drawn by layout/balun_core.tcl
and layout/bias_mirror.tcl from the kit's Magic device generators, and `make
layout` writes their GDS under build/layout. The pictures below are written by
`make layout-pictures` (layout/picture.py). The drawn source path of M2 to VSS is
0.040 ohm and that of M1 to RFIN 0.160 ohm (design notes, section 6.4).

![balun_core](doc/balun_core.png)

![bias_mirror](doc/bias_mirror.png)

## 5 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per analog block (balun_core, bias_mirror, tap_amp, cap_div, peak_det, sa_comp), and the levels orgbal_selftest and orgbal_afe |
| layout/ | Magic Tcl scripts that draw balun_core and bias_mirror, and the picture script |
| rtl/, tb/ | the sequencer, its Icarus testbench and reset test, and its d_cosim wrapper |
| model/ | the Verilog-A model of the balun |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks named as the specification rows name them, and the application fixtures |
| orgbal/ | hand equations, sizing, tracking, crossings, window edges, operating-point table generator, the measurement code and its wrdata reader, the corner list, the model fit, the gate resistance estimate, the seq and flow figures and the datasheet generator |
| tests/ | tests of the measurement, the hand equations and the crossings record, test cases, and the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet and its template, design review, design notes, crossings record, window edges record, plots and layout pictures |
