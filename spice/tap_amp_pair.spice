* ==============================================================================
* tap_amp_pair.spice  matched pair of cascoded tap amplifiers
* ==============================================================================

.subckt tap_amp_pair VDD VSS INA INB OUTA OUTB VTB VCS VCAS

* ------------------------------------------------------------------------------
* A path
* ------------------------------------------------------------------------------
* 285 fF in series with about 80 fF of gate, bottom plate on the tap side
XCcA   GA    INA   sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
* 28 kohm against about 640 ohm of gate reactance at 2.5 GHz
XRgA   VTB   GA    VSS sky130_fd_pr__res_high_po_0p35 l=30
* 12 x 4 um at about 19 uA/um, drawn as two rows of 6 fingers (ABBA), each
* with 3 drain and 4 source stripes
XMinA  XA    GA    SA    VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+      ad=6.96 as=9.28 pd=51.48 ps=68.64
* 36 x 10 um at 36 times the VCS feed, drawn as two rows of 18 fingers (ABBA),
* each with 9 drain and 10 source stripes
XMcsA  SA    VCS   VSS   VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=36
+      ad=52.2 as=58 pd=370.44 ps=411.6
* 5 pF keeps the source within about 3% of ground at 2.5 GHz
XCsA   SA    VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 6 x 4 um in one row, so that the output keeps 3 drain stripes. VCAS at VSS
* turns the stage off in normal mode.
XMcA   OUTA  VCAS  XA    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+      ad=3.48 as=4.64 pd=25.74 ps=34.32
* 860 ohm as two 2.85 um units in parallel (ABBA with B), 0.5% above one
* 5.73 um bar of the same length
XRLA1  VDD   OUTA  VSS sky130_fd_pr__res_high_po_2p85 l=14
XRLA2  VDD   OUTA  VSS sky130_fd_pr__res_high_po_2p85 l=14

* ------------------------------------------------------------------------------
* B path
* ------------------------------------------------------------------------------
XCcB   GB    INB   sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
XRgB   VTB   GB    VSS sky130_fd_pr__res_high_po_0p35 l=30
XMinB  XB    GB    SB    VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+      ad=6.96 as=9.28 pd=51.48 ps=68.64
XMcsB  SB    VCS   VSS   VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=36
+      ad=52.2 as=58 pd=370.44 ps=411.6
XCsB   SB    VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMcB   OUTB  VCAS  XB    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+      ad=3.48 as=4.64 pd=25.74 ps=34.32
XRLB1  VDD   OUTB  VSS sky130_fd_pr__res_high_po_2p85 l=14
XRLB2  VDD   OUTB  VSS sky130_fd_pr__res_high_po_2p85 l=14

.ends tap_amp_pair
