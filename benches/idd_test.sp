orgbal idd_test: supply current added in test mode
* ==============================================================================
* idd_test.sp  supply current in normal and test mode, one transient
* ==============================================================================

.include ../spice/orgbal_afe.spice
.include ../spice/orgbal_selftest.spice
.include fixtures/port.spice
.include fixtures/choke.spice
.include fixtures/quad.spice
.include fixtures/iref.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply ramp, port and application circuit
* ------------------------------------------------------------------------------
* The supply starts from zero, so latches start from a real power-up.
VDD    VDD  0    pwl(0 0 100n {vdd})
VSRC   SRC  0    dc 0
XPORT  SRC  RFIN port50
XCHOKE RFIN 0    choke_series
XIREF  VDD  IREF iref
XQUADP OUTP 0    quad_load
XQUADN OUTN 0    quad_load

* ------------------------------------------------------------------------------
* Controls on their own supply, so that only the circuit's current is measured
* ------------------------------------------------------------------------------
VDDC   VDDC 0    {vdd}
VCLK   CLKGEN 0  pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
RCLK   CLKGEN CLKSRC 50
XCLKB  CLKSRC 0 0 VDDC VDDC CLK sky130_fd_sc_hd__clkbuf_4
* Test mode from 600 ns with A attenuated, as in Settle A and Decide 1
VDET   DETGEN 0  pwl(0 0 600n 0 600.1n {vdd})
RDET   DETGEN DETSRC 1k
XDETB  DETSRC 0 0 VDDC VDDC DET_EN sky130_fd_sc_hd__buf_2
XATTB  DETSRC 0 0 VDDC VDDC ATT_A sky130_fd_sc_hd__buf_2
* The comparator fires once every fourth cycle, as in a decision window
VCEN   CENGEN 0  pulse(0 {vdd} 606.25n 100p 100p 12.3n 50n)
RCEN   CENGEN CENSRC 1k
XCENB  CENSRC 0 0 VDDC VDDC CMP_EN sky130_fd_sc_hd__buf_2

XDUT   VDD 0 RFIN OUTP OUTN IREF CLK DET_EN ATT_A 0 CMP_EN CMP_OUT orgbal_afe

.tran 0.1n 1u
.meas tran idd_normal avg i(VDD) from=400n to=600n
.meas tran idd_test   avg i(VDD) from=800n to=1u
.meas tran idd_normal_ma param='-idd_normal*1000'
.meas tran idd_test_ma   param='-idd_test*1000'
.meas tran idd_added_ma  param='(idd_normal - idd_test)*1000'

.end
