orgbal stab: two-port stability from the pin to the differential output
* ==============================================================================
* stab.sp  two-port drive of orgbal_afe for the Edwards-Sinsky mu
* ==============================================================================

.include ../spice/orgbal_afe.spice
.include ../spice/orgbal_selftest.spice
.include fixtures/port.spice
.include fixtures/choke.spice
.include fixtures/quad.spice
.include fixtures/iref.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply and application circuit
* ------------------------------------------------------------------------------
VDD    VDD  0    {vdd}
XCHOKE RFIN 0    choke_series
XIREF  VDD  IREF iref
XQUADP OUTP 0    quad_load
XQUADN OUTN 0    quad_load

* ------------------------------------------------------------------------------
* Port 1: 50 ohm at the pin
* ------------------------------------------------------------------------------
VSRC1  SRC1 0    dc 0 ac 1
XPORT  SRC1 RFIN port50

* ------------------------------------------------------------------------------
* Port 2: 100 ohm across OUTP and OUTN
* ------------------------------------------------------------------------------
* The port floats, so it drives and terminates the differential mode only.
VSRC2  SRC2 OUTN dc 0 ac 0
RPORT2 SRC2 SENSE2 100 noisy=0
VSENS2 SENSE2 OUTP 0

* Normal mode: every self-test control low
XDUT   VDD 0 RFIN OUTP OUTN IREF 0 0 0 0 0 CMP_OUT orgbal_afe

.control
set wr_singlescale
set wr_vecnames
op

* Drive port 1
ac dec 40 0.1g 20g
wrdata stab1.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)

* Drive port 2
alter VSRC1 ac = 0
alter VSRC2 ac = 1
ac dec 40 0.1g 20g
wrdata stab2.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
.endc

.end
