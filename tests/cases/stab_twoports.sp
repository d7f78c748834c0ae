Two-ports with known mu, measurement test cases
* ==============================================================================
* stab_twoports.sp  stab cases for the measurement tests
* ==============================================================================

* A transconductor from the pin to a floating output, as in the stab bench:
* 50 ohm on port 1 (RFIN), 100 ohm across port 2 (OUTP, OUTN). GREV gives a
* reverse transfer of about 1e-7, so the undriven port still carries a
* current, and mu stays 1/|S22| to within 1e-6.

.param rin = 75 rout = 300 cout = 1e-21 cser = 1

.subckt port50 SRC PIN
Rport  SRC   SENSE  50  noisy=0
Vsense SENSE PIN    0
.ends port50

VSRC1  SRC1   0      dc 0 ac 1
XPORT  SRC1   RFIN   port50
VSRC2  SRC2   OUTN   dc 0 ac 0
RPORT2 SRC2   SENSE2 100 noisy=0
VSENS2 SENSE2 OUTP   0

RIN    RFIN   0      {rin}
GFWD   OUTN   OUTP   RFIN 0 40m
GREV   0      RFIN   OUTP OUTN 1n
ROUT   OUTP   MID    {rout}
CSER   MID    OUTN   {cser}
COUT   OUTP   OUTN   {cout}
RDCP   OUTP   0      1g
RDCN   OUTN   0      1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Unilateral, 75 ohm in, 300 ohm out: mu = 1/|S22| = 2
ac dec 10 0.1g 20g
wrdata stab_unilateral_1.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
alter VSRC1 ac = 0
alter VSRC2 ac = 1
ac dec 10 0.1g 20g
wrdata stab_unilateral_2.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)

* -100 ohm in: |S11| = 3, mu = -2
alterparam rin = -100
reset
alter VSRC1 ac = 1
alter VSRC2 ac = 0
ac dec 10 0.1g 20g
wrdata stab_negative_1.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
alter VSRC1 ac = 0
alter VSRC2 ac = 1
ac dec 10 0.1g 20g
wrdata stab_negative_2.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)

* 1 pF across the output: mu falls towards 1 at the top of the sweep
alterparam rin = 75
alterparam cout = 1p
reset
alter VSRC1 ac = 1
alter VSRC2 ac = 0
ac dec 10 0.1g 20g
wrdata stab_shunt_c_1.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
alter VSRC1 ac = 0
alter VSRC2 ac = 1
ac dec 10 0.1g 20g
wrdata stab_shunt_c_2.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)

* 1 pF in series with ROUT: mu falls towards 1 at the bottom of the sweep
alterparam cout = 1e-21
alterparam cser = 1p
reset
alter VSRC1 ac = 1
alter VSRC2 ac = 0
ac dec 10 0.1g 20g
wrdata stab_series_c_1.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
alter VSRC1 ac = 0
alter VSRC2 ac = 1
ac dec 10 0.1g 20g
wrdata stab_series_c_2.txt v(rfin) i(v.xport.vsense) v(outp,outn) i(vsens2)
.endc

.end
