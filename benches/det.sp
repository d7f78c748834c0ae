orgbal det: dividers, detectors, comparator, bias and sequencer
* ==============================================================================
* det.sp  self-test verdict from two 2.5 GHz tones
* ==============================================================================

.include spice/orgbal_selftest.spice
.include benches/fixtures/iref.spice
.include benches/fixtures/quad.spice
.include benches/fixtures/orgbal_seq.spice

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------
* Source amplitudes allow for the divider that each source impedance forms
* with the tap load at 2.5 GHz. 110 fF (tap amplifier and quad) puts both taps
* within 0.5 mV of 63 mV at tt; the tap amplifier presents the same load in
* every state.
.param delta_db = 0
.param tone_b   = 63m
.param c_tap    = 110f
.param loss_a   = {sqrt(1 + pow(2*3.14159265*2.5g*170*c_tap, 2))}
.param loss_b   = {sqrt(1 + pow(2*3.14159265*2.5g*57*c_tap, 2))}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply VDD      0        {vdd}
Xiref   VDD      IREF     iref
Xbias   VDD      0        IREF DET_BUF VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
XbufDet DET_EN   0 0 VDD VDD DET_BUF sky130_fd_sc_hd__buf_2
* Stands in for the balun M1 gate
XMvg1   VG1      VG1      0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Clock, reset and test enable through kit cells
* ------------------------------------------------------------------------------
Vclk    CLK_SRC  0        pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
Rclk    CLK_SRC  CLK_IN   50
XbufClk CLK_IN   0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
Vrst    RST_SRC  0        pulse(0 {vdd} 20n 100p 100p 1 2)
Rrst    RST_SRC  RST_IN   50
XbufRst RST_IN   0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
Vtest   TEST_SRC 0        pulse(0 {vdd} 40n 100p 100p 1 2)
Rtest   TEST_SRC TEST_IN  50
XbufTst TEST_IN  0 0 VDD VDD TEST_EN sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Taps: balun output impedance (R1, and R2 behind the OUTN cascode), mixer quad load, antiphase
* ------------------------------------------------------------------------------
Vtapa   SRC_A    0        sin(1.0 {tone_b*pow(10, delta_db/20)*loss_a} 2.5g 0 0 0)
Rtapa   SRC_A    TAPA     170
Vtapb   SRC_B    0        sin(1.0 {tone_b*loss_b} 2.5g 0 0 180)
Rtapb   SRC_B    TAPB     57
XquadA  TAPA     0        quad_load
XquadB  TAPB     0        quad_load

* ------------------------------------------------------------------------------
* Self-test level and sequencer
* ------------------------------------------------------------------------------
Xst     VDD 0 TAPA TAPB VBD IBLEED VTB VCS VCAS CLK ATT_A ATT_B CMP_EN CMP_OUT
+       orgbal_selftest
Xseq    VDD 0 CLK RST_N TEST_EN CMP_OUT DET_EN ATT_A ATT_B CMP_EN DONE VERDICT1
+       VERDICT0 orgbal_seq_cosim_an
XbufDn  DONE     0 0 VDD VDD DONE_OUT sky130_fd_sc_hd__buf_2
XbufV1  VERDICT1 0 0 VDD VDD V1_OUT   sky130_fd_sc_hd__buf_2
XbufV0  VERDICT0 0 0 VDD VDD V0_OUT   sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xst.cmp_inp) v(xst.cmp_inn) v(xst.gclk) v(det_buf) v(att_a) v(att_b)
+    v(done_out) v(v1_out) v(v0_out) v(tapa) v(tapb) v(vdd)
* Gear integration: the trapezoidal rule stalls at a clock edge near 481 ns
* with the co-simulated sequencer. The maximum step of 19 ps must not divide
* the clock's 100 ps edges and 6.15 ns flats, as in the system bench.
option method=gear
tran 20p 1u 0 19p

* Verdict at the end of the run
let half = v(vdd)[0]/2
meas tran done_v find v(done_out) at=990n
meas tran v1_v   find v(v1_out)   at=990n
meas tran v0_v   find v(v0_out)   at=990n
let code = (done_v gt half)*(2*(v1_v gt half) + (v0_v gt half))

* Tap amplitudes in the through state
meas tran tapa_max max v(tapa) from=20n to=40n
meas tran tapa_min min v(tapa) from=20n to=40n
meas tran tapb_max max v(tapb) from=20n to=40n
meas tran tapb_min min v(tapb) from=20n to=40n
let tapa_mv = (tapa_max - tapa_min)*500
let tapb_mv = (tapb_max - tapb_min)*500

* Comparator input difference at each firing
let in_diff = v(xst.cmp_inp) - v(xst.cmp_inn)
meas tran fire1 when v(xst.gclk)=half rise=1
meas tran fire2 when v(xst.gclk)=half rise=2
meas tran fire3 when v(xst.gclk)=half rise=3
meas tran fire4 when v(xst.gclk)=half rise=4
meas tran fire5 when v(xst.gclk)=half rise=5
meas tran fire6 when v(xst.gclk)=half rise=6
let t1 = fire1 - 0.1n
let t2 = fire2 - 0.1n
let t3 = fire3 - 0.1n
let t4 = fire4 - 0.1n
let t5 = fire5 - 0.1n
let t6 = fire6 - 0.1n
meas tran in1 find in_diff at=$&t1
meas tran in2 find in_diff at=$&t2
meas tran in3 find in_diff at=$&t3
meas tran in4 find in_diff at=$&t4
meas tran in5 find in_diff at=$&t5
meas tran in6 find in_diff at=$&t6
let decide1_mv = in1*1000
let decide2_mv = in4*1000

* At the 0 dB pair each decision is a 1.5 dB step at one edge of the window,
* so their difference over 3 dB is the deciding voltage per dB, free of offset.
let mv_per_db = (decide2_mv - decide1_mv)/3

* Ripple before the first firing, and the change from firing to firing
let w1 = t1 - 2n
let w4 = t4 - 2n
meas tran rip1_max max in_diff from=$&w1 to=$&t1
meas tran rip1_min min in_diff from=$&w1 to=$&t1
meas tran rip4_max max in_diff from=$&w4 to=$&t4
meas tran rip4_min min in_diff from=$&w4 to=$&t4
let ripple_mv = 1000*max(rip1_max - rip1_min, rip4_max - rip4_min)
let steps = vector(4)
let steps[0] = abs(in2 - in1)
let steps[1] = abs(in3 - in2)
let steps[2] = abs(in5 - in4)
let steps[3] = abs(in6 - in5)
let kick_mv = 1000*vecmax(steps)

* Settling: last exit from 0.2 mV of the value sampled at the first firing
meas tran det_on when v(det_buf)=half rise=1
meas tran att_sw when v(att_b)=half rise=1
let band = 0.2m
let out1 = (abs(in_diff - in1) gt band)*(time gt det_on)*(time lt t1)
let out4 = (abs(in_diff - in4) gt band)*(time gt att_sw)*(time lt t4)
let settle_det_ns = (vecmax(out1*time) - det_on)*1e9
let settle_att_ns = (vecmax(out4*time) - att_sw)*1e9

* Comparator input common mode, highest at a firing
let cm_in = (v(xst.cmp_inp) + v(xst.cmp_inn))/2
meas tran cm1 find cm_in at=$&t1
meas tran cm4 find cm_in at=$&t4
let cm_mv = 1000*max(cm1, cm4)

print code decide1_mv decide2_mv mv_per_db cm_mv
print ripple_mv kick_mv settle_det_ns settle_att_ns tapa_mv tapb_mv
.endc

.end
