orgbal core: gain of the drawn balun core and bias mirror
* ==============================================================================
* core.sp  balun_core and bias_mirror with their application loads
* ==============================================================================

.include ../spice/balun_core.spice
.include ../spice/bias_mirror.spice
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
XBIAS  VDD 0 IREF 0 VG1 VG2 VBD IBLEED bias_mirror

* ------------------------------------------------------------------------------
* Tap amplifier inputs as the next stage
* ------------------------------------------------------------------------------
* Each tap amplifier presents its MIM coupling capacitor in series with an
* nfet gate, 40 to 65 fF in both modes. A 55 fF capacitor stands in for that
* input until the tap_amp subcircuit is joined here.
CTAPA  OUTP 0    55f
CTAPB  OUTN 0    55f

.control
set wr_singlescale
set wr_vecnames
op
ac lin 49 2.2g 2.8g
wrdata ac.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
.endc

.end
