* ==============================================================================
* tap_amp.spice  cascoded tap amplifier ahead of a detector divider
* ==============================================================================

.subckt tap_amp VDD VSS IN OUT VTB VCS VCAS

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* 285 fF in series with about 80 fF of gate gives about 61 fF at the tap.
* The bottom plate is on the tap side, where its few fF are counted.
XCc    G    IN   sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
* 28 kohm against about 640 ohm of gate reactance at 2.5 GHz
XRg    VTB  G    VSS sky130_fd_pr__res_high_po w=0.35 l=30

* ------------------------------------------------------------------------------
* Input device and its current source
* ------------------------------------------------------------------------------
* 12 x 4 um at about 19 uA/um, where gm over gate capacitance peaks for the
* headroom. The gate takes nearly the same charge biased or idle, because
* overlap and fringe dominate at L = 0.15 um.
XMin   X    G    S    VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+      ad=6.96 as=8.12 pd=51.48 ps=60.06
* 36 fingers of 10 um fix the current at 36 times the VCS feed, so the
* input device's own Vt mismatch moves S, not gm
XMcs   S    VCS  VSS  VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=36
+      ad=52.2 as=55.1 pd=370.4 ps=391
* 5 pF keeps the source within about 3% of ground at 2.5 GHz
XCs    S    VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Cascode and load
* ------------------------------------------------------------------------------
* 6 x 4 um, narrow to keep its drain off the output. VCAS at VSS turns the
* stage off in normal mode.
XMc    OUT  VCAS X    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+      ad=3.48 as=4.64 pd=25.74 ps=34.32
* res_high_po matches to 0.23% at 80 um2, where res_generic_po would need
* about 2700 um2 and its substrate capacitance
XRL    VDD  OUT  VSS sky130_fd_pr__res_high_po w=5.73 l=14

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
CwIn   IN   VSS  3f
CwG    G    VSS  3f
CwX    X    VSS  4f
CwOut  OUT  VSS  5f

.ends tap_amp
