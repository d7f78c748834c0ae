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
* A path on the OUTP tap
* ------------------------------------------------------------------------------
XampA  VDD VSS TAPA DRIVE_A VTB VCS VCAS tap_amp
XdivA  VDD VSS DRIVE_A GATE_A SWITCH_A VBD cap_div
XdetA  VDD VSS GATE_A CMP_INP IBLEED peak_det

* ------------------------------------------------------------------------------
* B path on the OUTN tap
* ------------------------------------------------------------------------------
XampB  VDD VSS TAPB DRIVE_B VTB VCS VCAS tap_amp
XdivB  VDD VSS DRIVE_B GATE_B SWITCH_B VBD cap_div
XdetB  VDD VSS GATE_B CMP_INN IBLEED peak_det

* ------------------------------------------------------------------------------
* Comparator and its clock gate
* ------------------------------------------------------------------------------
XckG   CLK CMP_EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
Xcmp   VDD VSS CMP_INP CMP_INN GCLK CMP_OUT sa_comp

.ends orgbal_selftest
