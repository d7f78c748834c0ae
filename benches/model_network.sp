orgbal model: the Verilog-A balun in its application
* ==============================================================================
* model_network.sp  fitted orgbal_balun with port, choke and mixer quads
* ==============================================================================

* orgbal.model fills in the kit header (for the quad), the fixture folder and
* the fitted parameters. The compiled model is loaded by signoff's start-up
* file ([spice] osdi).
.include @HEADER@
.include @FIXTURES@/port.spice
.include @FIXTURES@/choke.spice
.include @FIXTURES@/quad.spice

.model balun orgbal_balun
+ gin   = @gin@    cin   = @cin@
+ gm1   = @gm1@    tau1  = @tau1@
+ k     = @k@      gm2   = @gm2@    tau2  = @tau2@
+ goutp = @goutp@  coutp = @coutp@  voutp = @voutp@
+ goutn = @goutn@  coutn = @coutn@  voutn = @voutn@

VSRC   SRC   0 dc 0 ac 1
XPORT  SRC   RFIN port50
XCHOKE RFIN  0 choke_series
XQUADP OUTP  0 quad_load
XQUADN OUTN  0 quad_load
NBALUN RFIN  OUTP OUTN 0 balun

.control
set wr_singlescale
set wr_vecnames
op
ac lin 49 2.2g 2.8g
wrdata model/ac.txt v(src) v(rfin) i(v.xport.vsense) v(outp) v(outn)
.endc

.end
