orgbal system: self-test of the whole circuit on a -20 dBm tone
* ==============================================================================
* system.sp  whole circuit in test mode, 1 us run
* ==============================================================================

.include ../spice/orgbal_afe.spice
.include ../spice/orgbal_selftest.spice
.include fixtures/port.spice
.include fixtures/choke.spice
.include fixtures/quad.spice
.include fixtures/iref.spice
.include fixtures/orgbal_seq.spice

.param vdd  = 1.8
* -20 dBm available from 50 ohm is 63.2 mV peak of source voltage
.param vtone = 63.2m

* ------------------------------------------------------------------------------
* Supply, port and application circuit
* ------------------------------------------------------------------------------
VDD    VDD  0    {vdd}
VSRC   SRC  0    sin(0 {vtone} 2.5g 0 0 0)
XPORT  SRC  RFIN port50
XCHOKE RFIN 0    choke_series
XIREF  VDD  IREF iref
XQUADP OUTP 0    quad_load
XQUADN OUTN 0    quad_load

* ------------------------------------------------------------------------------
* Clock, reset and test enable through kit cells
* ------------------------------------------------------------------------------
VCLK   CLKGEN 0  pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
RCLK   CLKGEN CLKSRC 50
XCLKB  CLKSRC 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
VRST   RSTGEN 0  pwl(0 0 10n 0 10.1n {vdd})
RRST   RSTGEN RSTSRC 1k
XRSTB  RSTSRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
VTEN   TENGEN 0  pwl(0 0 40n 0 40.1n {vdd})
RTEN   TENGEN TENSRC 1k
XTENB  TENSRC 0 0 VDD VDD TEST_EN sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Circuit and sequencer
* ------------------------------------------------------------------------------
XDUT   VDD 0 RFIN OUTP OUTN IREF CLK DET_EN ATT_A ATT_B CMP_EN CMP_OUT orgbal_afe
XSEQ   VDD 0 CLK RST_N TEST_EN CMP_OUT DET_EN ATT_A ATT_B CMP_EN DONE VERDICT1 VERDICT0
+      orgbal_seq_cosim_an
XDONEB DONE 0 0 VDD VDD DONE_BUF sky130_fd_sc_hd__buf_1
XV1B   VERDICT1 0 0 VDD VDD VERDICT1_BUF sky130_fd_sc_hd__buf_1
XV0B   VERDICT0 0 0 VDD VDD VERDICT0_BUF sky130_fd_sc_hd__buf_1

.control
save v(done_buf) v(verdict1_buf) v(verdict0_buf) v(outp) v(outn) v(det_en) v(cmp_en)
+    v(xdut.xtest.cmp_inp) v(xdut.xtest.cmp_inn) v(xdut.xtest.gclk)
* Gear integration: the trapezoidal rule stalls at a clock edge with the
* co-simulated sequencer. The maximum step of 19 ps must not divide the
* clock's 100 ps edges and 6.15 ns flats. With 20 ps the quiet steps after
* done met a clock breakpoint a few 1e-20 s short, and ngspice never
* converged on that sliver step.
option method=gear
tran 20p 1u 0 19p

* Verdict at the end of the run
meas tran done_v   find v(done_buf)     at=990n
meas tran high_v   find v(verdict1_buf) at=990n
meas tran low_v    find v(verdict0_buf) at=990n
meas tran done_at  when v(done_buf)=0.9 rise=1
meas tran outp_pp  pp v(outp) from=900n to=1u
meas tran outn_pp  pp v(outn) from=900n to=1u
let half = 0.9
let code = (done_v gt half) * (2 * (high_v gt half) + (low_v gt half))

* Comparator input difference just before the first firing of each decision
let in_diff = v(xdut.xtest.cmp_inp) - v(xdut.xtest.cmp_inn)
meas tran fire1 when v(xdut.xtest.gclk)=0.9 rise=1
meas tran fire3 when v(xdut.xtest.gclk)=0.9 rise=3
meas tran fire4 when v(xdut.xtest.gclk)=0.9 rise=4
let t1 = fire1 - 0.1n
let t4 = fire4 - 0.1n
meas tran in1 find in_diff at=$&t1
meas tran in4 find in_diff at=$&t4
let decide1_mv = in1*1000
let decide2_mv = in4*1000

* Comparator input common mode, higher of the two decisions
let cm_in = (v(xdut.xtest.cmp_inp) + v(xdut.xtest.cmp_inn))/2
meas tran cm1 find cm_in at=$&t1
meas tran cm4 find cm_in at=$&t4
let cm_mv = 1000*max(cm1, cm4)

* Tap ratio from the fundamental in each window, before test mode and in
* Decide 1. Both windows hold whole periods, and the window mean is taken out
* before the products are integrated.
let phase = 2*pi*2.5g*time
meas tran outp_avg0 avg v(outp) from=20n to=40n
meas tran outn_avg0 avg v(outn) from=20n to=40n
meas tran outp_avg1 avg v(outp) from=$&fire1 to=$&fire3
meas tran outn_avg1 avg v(outn) from=$&fire1 to=$&fire3
let outp_c0 = (v(outp) - outp_avg0)*cos(phase)
let outp_s0 = (v(outp) - outp_avg0)*sin(phase)
let outn_c0 = (v(outn) - outn_avg0)*cos(phase)
let outn_s0 = (v(outn) - outn_avg0)*sin(phase)
let outp_c1 = (v(outp) - outp_avg1)*cos(phase)
let outp_s1 = (v(outp) - outp_avg1)*sin(phase)
let outn_c1 = (v(outn) - outn_avg1)*cos(phase)
let outn_s1 = (v(outn) - outn_avg1)*sin(phase)
meas tran pc0 integ outp_c0 from=20n to=40n
meas tran ps0 integ outp_s0 from=20n to=40n
meas tran nc0 integ outn_c0 from=20n to=40n
meas tran ns0 integ outn_s0 from=20n to=40n
meas tran pc1 integ outp_c1 from=$&fire1 to=$&fire3
meas tran ps1 integ outp_s1 from=$&fire1 to=$&fire3
meas tran nc1 integ outn_c1 from=$&fire1 to=$&fire3
meas tran ns1 integ outn_s1 from=$&fire1 to=$&fire3
let ratio_normal_db  = 10*log10((pc0^2 + ps0^2)/(nc0^2 + ns0^2))
let ratio_decide1_db = 10*log10((pc1^2 + ps1^2)/(nc1^2 + ns1^2))
let ratio_shift_db   = ratio_decide1_db - ratio_normal_db

print code decide1_mv decide2_mv cm_mv outp_pp outn_pp
print ratio_normal_db ratio_decide1_db ratio_shift_db
.endc

.end
