Controlled-source die for the model fit tests
* ==============================================================================
* model_network.sp  known linear network in the model bench's drives
* ==============================================================================

* Element values give the fitted parameters in closed form: gin 25 mS,
* cin 0.5 pF, gm1 21 mS with an 8 ps pole, k 0.9, gm2 70 mS with a 10 ps
* pole, OUTP 160 ohm and 0.25 pF at 1.4 V, OUTN 55 ohm and 0.7 pF at 1.3 V.
* Node and source names follow benches/model_blocks.sp, so that the files
* carry the vectors that the fit reads.

.subckt core RFIN OUTP OUTN
RIN    RFIN 0    40
CIN    RFIN 0    0.5p

* CG branch
EBUFP  XP1  0    RFIN 0 1
RPOLEP XP1  XP   1k
CPOLEP XP   0    8f
GCG    0    OUTP XP   0 21m
RP     OUTP 0    160
CP     OUTP 0    0.25p
IP     0    OUTP 8.75m

* CS branch
EK     G2   0    RFIN 0 0.9
EBUFN  XN1  0    G2   0 1
RPOLEN XN1  XN   1k
CPOLEN XN   0    10f
GCS    OUTN 0    XN   0 70m
RN     OUTN 0    55
CN     OUTN 0    0.7p
IN     0    OUTN {1.3/55}
.ends core

.subckt die VDD RFIN OUTP OUTN
XCORE  RFIN OUTP OUTN core
.ends die

.subckt driven_die VDD RFIN OUTP OUTN drive_in=0 drive_p=0 drive_n=0
XDIE   VDD PIN_IN PIN_P PIN_N die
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

VDD    VDD 0 1.8

XY1    VDD RFIN1 OUTP1 OUTN1 driven_die drive_in=1
XY2    VDD RFIN2 OUTP2 OUTN2 driven_die drive_p=1
XY3    VDD RFIN3 OUTP3 OUTN3 driven_die drive_n=1

* Application copy: 50 ohm port, outputs unloaded
VSRC   SRC    0 dc 0 ac 1
RPORT  SRC    SENSE 50
VSENSE SENSE  RFIN4 0
XAPP   VDD RFIN4 OUTP4 OUTN4 die

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd model_network
op
wrdata op.txt v(outp4) v(outn4)
ac lin 49 2.2g 2.8g
wrdata drive_in.txt i(v.xy1.vin) i(v.xy1.vp) i(v.xy1.vn) v(xy1.xdie.xcore.g2) v(xy1.pin_in)
wrdata drive_p.txt  i(v.xy2.vin) i(v.xy2.vp) i(v.xy2.vn) v(xy2.pin_p)
wrdata drive_n.txt  i(v.xy3.vin) i(v.xy3.vp) i(v.xy3.vn) v(xy3.pin_n)
wrdata app/ac.txt   v(src) v(rfin4) i(vsense) v(outp4) v(outn4)
.endc

.end
