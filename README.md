# orgbal

orgbal is a broadband active balun for the 2.3 to 2.7 GHz receive path of a
SKY130 WiMAX transceiver. It turns the single-ended 50 ohm antenna input into
balanced drive for the switch gates of a passive mixer, with at least 12 dB of
differential gain and no transformer. A common-gate device (M1) takes the input
at its source and gives OUTP. A common-source device (M2), AC-coupled to the
same pin, gives OUTN. When R1/Rin = k*gm2*(R2||ro2), the two gains are equal and
the channel noise of M1 cancels at the differential output. The technique
follows Common-Gate with Common-Source Active Balun Circuit Small-Signal
Analysis in CMOS Technology (Gomez, De Leon and Hizon, 2019), section II. The
balance is referred to the pin voltage here, because the article's eq. (13)
equates a source-referred with a gate-referred gain and so carries a spurious
factor of 2. A production test mode compares the two output amplitudes with
matched peak detectors and a StrongARM comparator, under a SystemVerilog
sequencer, and returns PASS, HIGH or LOW. Nothing is trimmed.

```
            +---------------------- balun_core ----------------------+
  50 ohm    |        VDD              VDD                            |
  port ---- RFIN     R1               R2                             |
    |       |  |      |                |                             |
  choke     |  +-- M1 (CG) -- OUTP     +-- OUTN -- Cbal              |
    |       |  |     gate VG1          |                             |
   VSS      |  +-- Cc --+-- M2 (CS) ---+                             |
            |           Rb from VG2                                  |
            +--------------------------------------------------------+
     OUTP --+-- quad load             OUTN --+-- quad load
            +-- cap_div A -- peak_det A --+  +-- cap_div B -- peak_det B --+
                                          |                                |
                                          +-------- sa_comp (INP, INN) ----+--> CMP_OUT
  bias_mirror: IREF -> VG1, VG2, and VBD, IBLEED while DET_EN is high
  orgbal_seq (d_cosim): clk rst_n test_en cmp -> det_en att_a att_b cmp_en done verdict[1:0]
```

## 1 Results

The table gives the figures of the schematic at the four corners, from the run
`signoff run signoff/orgbal.toml` at this revision. Every analog block is
transistors with estimated wiring capacitance, and the mismatch rows use fixed
seeds at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Differential gain, least over the band (dB) | at least 12 | 14.79 | 13.04 | 15.03 | 17.48 |
| Gain imbalance, signed worst (dB) | within 1.5 | -0.26 | -0.66 | -0.33 | 0.82 |
| Phase error, signed worst (deg) | within 10 | 0.81 | 1.13 | 1.30 | 0.41 |
| S11, greatest over the band (dB) | at most -7 | -18.2 | -21.3 | -18.2 | -10.2 |
| Noise figure at 2.5 GHz (dB) | at most 6 | 4.67 | 5.76 | 4.06 | 4.09 |
| Supply current, normal mode (mA) | at most 13 | 6.45 | row at tt only | row at tt only | row at tt only |
| Offset, detector pair and comparator (mV) | within 6 | 0.00 | 0.01 | 0.27 | 0.00 |
| det code at 0, +3 and -3 dB | 1, 2, 3 | 1, 2, 3 | 1, 2, 3 | 1, 2, 3 | 1, 2, 3 |
| Whole circuit self-test at -20 dBm (code) | 1 (PASS) | 1 | 1 | 1 | 1 |
| Whole circuit gain of the fundamental at -30 dBm (dB) | at least 12 | 14.94 | 13.18 | 15.23 | 17.57 |
| Imbalance with the choke loss in parallel (dB) | within 1.5 | -0.17 | -0.61 | -0.25 | 0.99 |

Under mismatch at tt, the imbalance spans -0.58 to +0.16 dB and the phase
error +0.41 to +1.36 degrees over 30 samples, the offset is 3.98 mV at
3 sigma over 30 samples, and every one of the 8 samples at each of 0, +3 and
-3 dB returns its code. The stretch noise figure (4.5 dB at tt) is missed at
4.67 dB. The stab, model, seq, flow and iip3 benches and the layouts are not
built yet. `signoff/pending` lists them, so the run ends `SIGNOFF OPEN`.

## 2 Set-up

Two commands are needed, each from the project's root:

| Purpose | Command |
|---|---|
| Main job: build, then sign off every configuration in signoff/ | `python3 -m pip install -r requirements.txt && make build && make signoff` |
| Tests: measurement, hand equations and the sequencer bench | `make test` |

`.ci/run` installs the packages, runs both and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this workplace (see
`signoff help`). It judges the benches against the locked specification rows in
`signoff/orgbal.limits.toml`. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, with its reason. The other tools are ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13, Python 3.11 with numpy and pytest, and the SKY130
PDK under `$PDK_ROOT`.

## 3 Hand equations against simulation

`make hand` runs `python3 -m orgbal.handcheck`, which simulates orgbal_afe at tt
in normal mode with plain ngspice and evaluates `orgbal/hand.py` with the
simulated operating point, R1, R2, k and output loads. Both branches are
cascoded, so the hand model drives each output through the cascode's input
impedance and the balance is R1/Rin = k*gm2*R2 to within the cascodes' small
output conductance. The tables below are its output (schematic).

Operating point: gm1 19.70 mS, gmb1 3.00 mS, gds1 1.114 mS, gm2 77.62 mS, gds2 4.219 mS, gm of the cascodes 19.7 and 76.3 mS, R1 170.2 ohm, R2 56.7 ohm, replica path 1.05 mS, k 0.902, C(OUTP) 242 fF, C(OUTN) 719 fF, G(OUTP) 0.20 mS, G(OUTN) 0.39 mS beyond R1, R2 and the cascodes.

| Quantity at 2.5 GHz              | Unit     |     Hand | Simulated |
|----------------------------------|----------|----------|-----------|
| OUTP over the pin                | dB       |     9.95 |      9.56 |
| OUTN over the pin                | dB       |     9.85 |      9.67 |
| Differential gain                | dB       |    15.92 |     15.63 |
| Imbalance                        | dB       |     0.09 |     -0.10 |
| Phase error                      | deg      |    -0.06 |      0.52 |
| Input resistance                 | ohm      |    41.89 |     40.61 |
| S11                              | dB       |   -21.08 |    -16.94 |
| M1 channel noise at OUTP         | nV/rtHz  |     1.22 |      1.44 |
| M1 channel noise at OUTP-OUTN    | nV/rtHz  |     0.19 |      0.36 |
| M1 noise cancelled at OUTP-OUTN  | dB       |   -16.24 |    -12.09 |
| Noise figure                     | dB       |     2.49 |      3.47 |

The gains agree within 0.4 dB, the imbalance within 0.2 dB, the phase within
0.6 degree and the input resistance within 1.3 ohm. The hand model takes the
input node as real, while the simulated node keeps some reactance (S11 of
-17 dB rather than -21 dB), so M1's noise reaches OUTN a few degrees off its
path to OUTP and cancels by 12 dB rather than 16 dB. The noise factor above 1
splits by source as follows.

| Noise factor above 1, 2.5 GHz    |     Hand | Simulated |
|----------------------------------|----------|-----------|
| M2 channel                       |    0.351 |     0.559 |
| M2 flicker                       |    0.000 |     0.082 |
| R1                               |    0.258 |     0.307 |
| R2                               |    0.087 |     0.103 |
| M1                               |    0.005 |     0.024 |
| Replica path and choke loss      |    0.074 |     0.081 |
| Everything else                  |    0.000 |     0.066 |
| Total                            |    0.775 |     1.223 |

The kit's nfet makes about 1.6 times the channel noise of the hand model
(gamma of 1), and its flicker terms still add at 2.5 GHz (M2 flicker). The hand
noise figure also leaves out the bias devices and the self-test taps. Every
poly resistor makes noise in `.noise`, and the same run prints each resistor's
share at the differential output (R1 units and R2 about 0.79 nV/rtHz each).

## 4 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per analog block, and the levels orgbal_selftest and orgbal_afe |
| rtl/, tb/ | the sequencer, its Icarus testbench and its d_cosim wrapper |
| benches/ | ngspice decks named as the specification rows name them, and the application fixtures |
| orgbal/ | hand equations, sizing, operating-point table generator and the measurement code |
| tests/ | tests of the measurement and the hand equations, test cases, and the planted fault |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
