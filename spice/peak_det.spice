* ==============================================================================
* peak_det.spice  source follower peak detector with output low-pass
* ==============================================================================

.subckt peak_det VDD VSS IN OUT IBLEED

* ------------------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------------------
* 12 um2, about 1.4 mV sigma for the pair. Each fF of gate costs the tap
* amplifier gain, and the amplitude it gives back outweighs the offset.
* Body on its source in an isolated p-well; W/L 48 keeps 8 uA near weak
* inversion.
XMdet  VDD  IN     HOLD HOLD sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ------------------------------------------------------------------------------
* Hold capacitor and bleed
* ------------------------------------------------------------------------------
* 1 pF keeps the gate capacitance, all of it on HOLD, from dividing the tone
XChold HOLD VSS    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 8 uA, 1/4 of the bias diode, sets the hold node's settling. W/L of 4
* keeps it saturated down to about 0.12 V, under the idle HOLD of 0.2 V,
* and 256 um2 keeps its share of the offset near 0.1 mV.
XMblp  HOLD IBLEED VSS  VSS  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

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
* Wiring
* ------------------------------------------------------------------------------
CwIn   IN   VSS    2f
CwHold HOLD VSS    3f
* p-well to deep n-well junction, 60 um2 and 34 um at 1.3 V reverse, deep n-well on VDD
CwWell HOLD VDD    25f
CwOut  OUT  VSS    3f

.ends peak_det
