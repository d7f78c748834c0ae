* ==============================================================================
* peak_det.spice  source follower peak detector with output low-pass
* ==============================================================================

.subckt peak_det VDD VSS IN OUT IBLEED

* ------------------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------------------
* 20 um2, about 1.4 mV sigma for the pair. A larger device costs more through
* ratio at the same tap load than it gains in offset. Body on its source in an
* isolated p-well; W/L 80 keeps 4 uA in weak inversion.
XMdet  VDD  IN     HOLD HOLD sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ------------------------------------------------------------------------------
* Hold capacitor and bleed
* ------------------------------------------------------------------------------
* 1 pF keeps the gate capacitance, all of it on HOLD, from dividing the tone
XChold HOLD VSS    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 4 uA, 1/4 of the bias diode; about 40 ns with the hold and output capacitance
XMblp  HOLD IBLEED VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=10      ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Low-pass into the comparator input capacitance
* ------------------------------------------------------------------------------
* 5 kohm, about 14 ns with Cout and the comparator gate
XRlp   HOLD OUT    VSS  sky130_fd_pr__res_high_po w=0.35 l=4.65
* The comparator gate alone can't hold its input when the tail switches on,
* because most of its capacitance then goes to the rising source. 2 pF keeps
* the common-mode kick between 0.15 and 0.36 V over the corners.
XCout  OUT  VSS    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ------------------------------------------------------------------------------
* Load trim
* ------------------------------------------------------------------------------
* Biased for test, the rectifier gate takes about 37 fF more than at rest. This
* pfet inverts in normal mode (IN at VSS, IBLEED at VDD) and is depleted in test
* mode (IN above IBLEED), so it adds that 37 fF only at rest and the tap load
* stays the same in both modes.
XMtrim IBLEED IN IBLEED VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
CwIn   IN   VSS    2f
CwHold HOLD VSS    3f
* p-well to deep n-well junction, 60 um2 and 34 um at 1.3 V reverse, deep n-well on VDD
CwWell HOLD VDD    25f
CwOut  OUT  VSS    3f

.ends peak_det
