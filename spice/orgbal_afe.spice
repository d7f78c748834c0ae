* ==============================================================================
* orgbal_afe.spice  balun, bias and self-test joined
* ==============================================================================

.subckt orgbal_afe VDD VSS RFIN OUTP OUTN IREF CLK DET_EN ATT_A ATT_B CMP_EN CMP_OUT

* ------------------------------------------------------------------------------
* Balun and its bias
* ------------------------------------------------------------------------------
XCORE  VDD VSS RFIN OUTP OUTN VG1 VG2 balun_core
XBIAS  VDD VSS IREF DET_BUF VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
XDETB  DET_EN VSS VSS VDD VDD DET_BUF sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Self-test on the two outputs
* ------------------------------------------------------------------------------
XTEST  VDD VSS OUTP OUTN VBD IBLEED VTB VCS VCAS CLK ATT_A ATT_B CMP_EN CMP_OUT
+      orgbal_selftest

* Taps from the balun outputs to the tap amplifier pair, 122 um of 0.4 um
* metal3 each in the floorplan of the design notes
CwTapA OUTP VSS 10.6f
CwTapB OUTN VSS 10.6f

.ends orgbal_afe
