* ==============================================================================
* cap_div.spice  switchable MIM divider ahead of a detector
* ==============================================================================

.subckt cap_div VDD VSS IN OUT ATT VBD

* ------------------------------------------------------------------------------
* Series and shunt capacitors
* ------------------------------------------------------------------------------
* Ca and Cb are 12 and 4 equal units, so their ratio holds at every MIM
* corner. 2.37 um units give Ca about 153 fF, 2.2 times the gate side, for a
* through ratio near 0.69; Cb at a third of Ca sets 0.841 against the through
* state with the rectifier's gate on OUT.
XCa1   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa2   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa3   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa4   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa5   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa6   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa7   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa8   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa9   OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa10  OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa11  OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCa12  OUT  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCb1   OUT  SW   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCb2   OUT  SW   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCb3   OUT  SW   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCb4   OUT  SW   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37

* ------------------------------------------------------------------------------
* Shunt switch
* ------------------------------------------------------------------------------
XMsw   SW   ATT  VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Keeps SW at VSS while the switch is off, so that closing it puts no step on OUT
XRsw   SW   VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------------------
* Constant load on the amplifier
* ------------------------------------------------------------------------------
* Cb raises the divider's input capacitance by about 25 fF, which on the
* tap amplifier's output would take about 0.2 dB more in the attenuated
* state. Ccomp, two more units, puts the same load on IN in the through
* state, so the amplifier sees one load in both states and the step stays
* at 0.841.
XMinp  ATTB ATT  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn  ATTB ATT  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCc1   SWC  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XCc2   SWC  IN   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
XMswc  SWC  ATTB VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRswc  SWC  VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 15 kohm, about 4 ns with Ca, Cb and the rectifier gate
XRb    VBD  OUT  VSS  sky130_fd_pr__res_high_po w=0.35 l=15.4

.ends cap_div
