orgbal core: gain of the drawn balun core and bias mirror
* ==============================================================================
* core.sp  balun_core and bias_mirror with their application loads
* ==============================================================================

.include ../spice/balun_core.spice
.include ../spice/bias_mirror.spice
.include ../spice/tap_amp_pair.spice
.include ../spice/cap_div.spice
.include ../spice/peak_det_pair.spice
.include fixtures/port.spice
.include fixtures/choke.spice
.include fixtures/quad.spice
.include fixtures/iref.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply, port and application circuit
* ------------------------------------------------------------------------------
VDD    VDD  0    {vdd}
VSRC   SRC  0    dc 0 ac 1
XPORT  SRC  RFIN port50
XCHOKE RFIN 0    choke_series
XIREF  VDD  IREF iref
XQUADP OUTP 0    quad_load
XQUADN OUTN 0    quad_load

* ------------------------------------------------------------------------------
* Drawn blocks, normal mode
* ------------------------------------------------------------------------------
XCORE  VDD 0 RFIN OUTP OUTN VG1 VG2 balun_core
XBIAS  VDD 0 IREF 0 VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror

* ------------------------------------------------------------------------------
* Self-test taps as the next stage, amplifiers off, dividers in the through state
* ------------------------------------------------------------------------------
XAMP   VDD 0 OUTP OUTN DRIVE_A DRIVE_B VTB VCS VCAS tap_amp_pair
XDIVA  VDD 0 DRIVE_A GATE_A 0 VBD cap_div
XDIVB  VDD 0 DRIVE_B GATE_B 0 VBD cap_div
XDET   VDD 0 GATE_A GATE_B HOLD_A HOLD_B IBLEED peak_det_pair
CWTAPA OUTP    0 10.6f
CWTAPB OUTN    0 10.6f
CWDRA  DRIVE_A 0 5.9f
CWDRB  DRIVE_B 0 5.9f
CWGTA  GATE_A  0 3.1f
CWGTB  GATE_B  0 3.1f

.control
set wr_singlescale
set wr_vecnames
op
ac lin 49 2.2g 2.8g
wrdata ac.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
.endc

.end
