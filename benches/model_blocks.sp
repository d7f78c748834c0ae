orgbal model: port admittances of the blocks and their application gain
* ==============================================================================
* model_blocks.sp  Y parameters of the die and its gain in the application
* ==============================================================================

* orgbal.model fills in the kit header, the block netlist and the fixture folder
.include @HEADER@
.include @NETLIST@
.include @FIXTURES@/port.spice
.include @FIXTURES@/choke.spice
.include @FIXTURES@/quad.spice
.include @FIXTURES@/iref.spice

* ------------------------------------------------------------------------------
* The die as the model stands for it: core, bias and the self-test taps
* ------------------------------------------------------------------------------
.subckt die VDD RFIN OUTP OUTN
XIREF  VDD  IREF iref
XCORE  VDD 0 RFIN OUTP OUTN VG1 VG2 balun_core
XBIAS  VDD 0 IREF 0 VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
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
.ends die

* One port driven and the other two at AC ground. The 1 F capacitors pass
* the operating point untouched and short the port at 2.5 GHz.
.subckt driven_die VDD RFIN OUTP OUTN drive_in=0 drive_p=0 drive_n=0
XDIE   VDD PIN_IN PIN_P PIN_N die
XCHOKE RFIN 0 choke_series
Vin    RFIN   PIN_IN 0
Vp     OUTP   PIN_P  0
Vn     OUTN   PIN_N  0
Cin    RFIN   AC_IN  1
Cp     OUTP   AC_P   1
Cn     OUTN   AC_N   1
Vdin   AC_IN  0 dc 0 ac {drive_in}
Vdp    AC_P   0 dc 0 ac {drive_p}
Vdn    AC_N   0 dc 0 ac {drive_n}
.ends driven_die

* vdd comes from the kit header of the corner
VDD    VDD 0 {vdd}

* ------------------------------------------------------------------------------
* Port drives
* ------------------------------------------------------------------------------
XY1    VDD RFIN1 OUTP1 OUTN1 driven_die drive_in=1
XY2    VDD RFIN2 OUTP2 OUTN2 driven_die drive_p=1
XY3    VDD RFIN3 OUTP3 OUTN3 driven_die drive_n=1

* ------------------------------------------------------------------------------
* Application: 50 ohm port, choke and mixer quads
* ------------------------------------------------------------------------------
VSRC   SRC    0 dc 0 ac 1
XPORT  SRC    RFIN4 port50
XCHOKE RFIN4  0 choke_series
XQUADP OUTP4  0 quad_load
XQUADN OUTN4  0 quad_load
XAPP   VDD RFIN4 OUTP4 OUTN4 die

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(outp4) v(outn4)
ac lin 49 2.2g 2.8g
* currents into the die: each sense source runs from the outer node to the pin
wrdata drive_in.txt i(v.xy1.vin) i(v.xy1.vp) i(v.xy1.vn) v(xy1.xdie.xcore.g2) v(xy1.pin_in)
wrdata drive_p.txt  i(v.xy2.vin) i(v.xy2.vp) i(v.xy2.vn) v(xy2.pin_p)
wrdata drive_n.txt  i(v.xy3.vin) i(v.xy3.vp) i(v.xy3.vn) v(xy3.pin_n)
* the application run in the layout of the ac bench
wrdata app/ac.txt   v(src) v(rfin4) i(v.xport.vsense) v(outp4) v(outn4)
.endc

.end
