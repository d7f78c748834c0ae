* ==============================================================================
* peak_det_pair.spice  matched pair of source follower peak detectors
* ==============================================================================

.subckt peak_det_pair VDD VSS INA INB OUTA OUTB IBLEED

* ------------------------------------------------------------------------------
* Rectifiers
* ------------------------------------------------------------------------------
* 12 um2 each, about 1.4 mV sigma for the pair. Each fF of gate costs the tap
* amplifier gain, and the amplitude it gives back outweighs the offset.
* Body on its source in an isolated p-well; W/L 48 keeps 8 uA near weak
* inversion. Each is drawn whole in a p-well of its own, drains on the two
* inner stripes, between two dummies tied to its source.
XMdetA VDD  INA    HOLD_A HOLD_A sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+      ad=3.48 as=5.22 pd=25.16 ps=37.74
XMdetB VDD  INB    HOLD_B HOLD_B sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+      ad=3.48 as=5.22 pd=25.16 ps=37.74

* ------------------------------------------------------------------------------
* Hold capacitors
* ------------------------------------------------------------------------------
* 1 pF keeps the gate capacitance, all of it on HOLD, from dividing the tone
XCholdA HOLD_A VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCholdB HOLD_B VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------------
* Bleed sinks
* ------------------------------------------------------------------------------
* 8 uA, 1/4 of the bias diode, sets the hold node's settling. W/L of 4
* keeps it saturated down to about 0.12 V, under the idle HOLD of 0.2 V,
* and 256 um2 keeps its share of the offset near 0.1 mV. Both share one row
* of 8 um fingers in the order A A B B B B A A between two dummies, so A
* holds the source stripes beside the dummies and half of each A-B stripe
* (three stripes), and B the middle one and the other halves (two).
XMblpA HOLD_A IBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
+      ad=4.64 as=6.96 pd=33.16 ps=49.74
XMblpB HOLD_B IBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
+      ad=4.64 as=4.64 pd=33.16 ps=33.16

* ------------------------------------------------------------------------------
* Low-pass into the comparator input capacitance
* ------------------------------------------------------------------------------
* 5 kohm, about 14 ns with Cout and the comparator gate
XRlpA  HOLD_A OUTA VSS sky130_fd_pr__res_high_po w=0.35 l=4.65
XRlpB  HOLD_B OUTB VSS sky130_fd_pr__res_high_po w=0.35 l=4.65
* The comparator gate alone can't hold its input when the tail switches on,
* because most of its capacitance then goes to the rising source. 2 pF keeps
* the common-mode kick between 0.15 and 0.36 V over the corners.
XCoutA OUTA   VSS  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCoutB OUTB   VSS  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends peak_det_pair
