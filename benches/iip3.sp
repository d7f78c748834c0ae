orgbal iip3: two-tone intermodulation of the drawn core
* ==============================================================================
* iip3.sp  two tones at 2.495 and 2.505 GHz into the drawn core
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

.param vdd       = 1.8
.param level_dbm = -35
* Peak open-circuit voltage of one tone, from its available power into 50 ohm
.param vtone     = {sqrt(8 * 50 * 1e-3 * pwr(10, level_dbm / 10))}

* ------------------------------------------------------------------------------
* Supply, two-tone port and application circuit
* ------------------------------------------------------------------------------
VDD    VDD  0    {vdd}
VTONE1 SRC  MID  sin(0 {vtone} 2.495g 0 0 0)
VTONE2 MID  0    sin(0 {vtone} 2.505g 0 0 0)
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

* ------------------------------------------------------------------------------
* Three levels per tone, 60 ns to settle and two beat periods kept
* ------------------------------------------------------------------------------
* IM3 at -35 dBm sits about 90 dB under the tones, so the tolerances are
* tight and the step is held at 10 ps. Halving the step moved the figure by
* 0.002 dB. The window opens at 60 ns, after the first kept point.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)

tran 10p 260n 59n 10p
wrdata iip3_1.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
destroy all

* reset drops the save list, so it is given again
alterparam level_dbm = -27.5
reset
save v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
tran 10p 260n 59n 10p
wrdata iip3_2.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
destroy all

alterparam level_dbm = -20
reset
save v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
tran 10p 260n 59n 10p
wrdata iip3_3.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
rusage
.endc

.end
