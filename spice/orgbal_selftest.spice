* ==============================================================================
* orgbal_selftest.spice  tap amplifier, divider, detector and comparator level
* ==============================================================================

.subckt orgbal_selftest VDD VSS TAPA TAPB VBD IBLEED VTB VCS VCAS CLK ATT_A ATT_B CMP_EN
+ CMP_OUT

* ------------------------------------------------------------------------------
* Attenuator controls
* ------------------------------------------------------------------------------
XbufA  ATT_A VSS VSS VDD VDD SWITCH_A sky130_fd_sc_hd__buf_2
XbufB  ATT_B VSS VSS VDD VDD SWITCH_B sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* A path on the OUTP tap, B path on the OUTN tap
* ------------------------------------------------------------------------------
Xamp   VDD VSS TAPA TAPB DRIVE_A DRIVE_B VTB VCS VCAS tap_amp_pair
XdivA  VDD VSS DRIVE_A GATE_A SWITCH_A VBD cap_div
XdivB  VDD VSS DRIVE_B GATE_B SWITCH_B VBD cap_div
Xdet   VDD VSS GATE_A GATE_B CMP_INP CMP_INN IBLEED peak_det_pair

* ------------------------------------------------------------------------------
* Wiring between the blocks
* ------------------------------------------------------------------------------
* 0.4 um metal3 at 0.087 fF/um, with the lengths of the floorplan in the
* design notes, equal on the two paths
CwDrA  DRIVE_A VSS 5.9f
CwDrB  DRIVE_B VSS 5.9f
CwGtA  GATE_A  VSS 3.1f
CwGtB  GATE_B  VSS 3.1f
CwCmpP CMP_INP VSS 6.9f
CwCmpN CMP_INN VSS 6.9f

* ------------------------------------------------------------------------------
* Comparator and its clock gate
* ------------------------------------------------------------------------------
XckG   CLK CMP_EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
Xcmp   VDD VSS CMP_INP CMP_INN GCLK CMP_OUT sa_comp

.ends orgbal_selftest
