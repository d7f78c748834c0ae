* ==============================================================================
* sa_comp.spice  StrongARM comparator with pfet inputs
* ==============================================================================

.subckt sa_comp VDD VSS INP INN CLK OUT

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
XMckp  CLKB CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMckn  CLKB CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
XMtail TAIL CLKB VDD  VDD sky130_fd_pr__pfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 300 um2 each, about 0.62 mV sigma of pair offset (standard pfet). The
* drawn pair's stripes load each X node with about half its own gate
* capacitance, so 600 um2 made no decision within the clock's high phase at
* ss_cold, and the detectors' 1.5 mV sets the offset anyway. At L = 0.5 um
* the pair still draws enough current at ss_cold, where the detector outputs
* sit near 0.37 V. Drawn as 60 two-finger units of 5 um each, interleaved in
* four rows, so every source stripe is shared by two fingers.
XMinp  XP   INP  TAIL VDD sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=120
+      ad=87 as=87 pd=634.8 ps=634.8
XMinn  XN   INN  TAIL VDD sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=120
+      ad=87 as=87 pd=634.8 ps=634.8
* End dummies of the four rows, off with gate and outer stripe on VDD. A
* dummy shorted to TAIL would carry the whole TAIL junction in the extraction.
XMdpair TAIL VDD  VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+      ad=5.8 as=11.6 pd=42.32 ps=84.64

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
* OUTN rises on the INP side, so it goes high when INP is the lower input.
* The pfets, whose sources are the X nodes, set most of the latch offset: a
* 10 mV threshold step in one of them moves the input by 0.93 mV. They are
* 36 um2 each and low threshold, because standard pfet and nfet thresholds at
* L = 0.5 um add up to more than 1.62 V at ss_cold and the latch then never
* regenerates. The nfets (9 um2) move the input by only 0.11 mV per 10 mV.
* Each pfet is drawn as two halves of four fingers and each nfet as one
* row of two, all between dummies, so the end stripes are shared with a
* dummy.
XMlpp  OUTN OUTP XP   VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=8
+      ad=10.44 as=10.44 pd=74.32 ps=74.32
XMlpn  OUTP OUTN XN   VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=8
+      ad=10.44 as=10.44 pd=74.32 ps=74.32
* End dummies of the four pfet halves, off as in the pair
XMdlpp XP   VDD  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4
+      ad=5.22 as=10.44 pd=37.16 ps=74.32
XMdlpn XN   VDD  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4
+      ad=5.22 as=10.44 pd=37.16 ps=74.32
XMlnp  OUTN OUTP VSS  VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMlnn  OUTP OUTN VSS  VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ------------------------------------------------------------------------------
* Reset to VSS while CLK is low
* ------------------------------------------------------------------------------
XMrxp  XP   CLKB VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMrxn  XN   CLKB VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMrop  OUTP CLKB VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMron  OUTN CLKB VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------------
* Each side is drawn as a two-finger pfet row (SA or SB its middle stripe)
* and a two-finger nfet row (Q or QB its middle stripe). Twice the first
* widths, here and in the inverter: the drawn Q and QB (12 to 16 fF) slowed
* the 1 mV decision at ss_cold by 0.65 ns, and the larger latch takes 0.4 ns
* of it back for 0.4 fF more on each output.
XMsp1  SA   OUTN VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=0.58 as=1.16 pd=4.29  ps=8.58
XMsp2  Q    QB   SA   VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29
XMsn1  Q    OUTN VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29 pd=1.29  ps=2.58
XMsn2  Q    QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29 pd=1.29  ps=2.58
XMrp1  SB   OUTP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=0.58 as=1.16 pd=4.29  ps=8.58
XMrp2  QB   Q    SB   VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29
XMrn1  QB   OUTP VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29 pd=1.29  ps=2.58
XMrn2  QB   Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29 pd=1.29  ps=2.58

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
XMop   OUT  QB   VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMon   OUT  QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends sa_comp
