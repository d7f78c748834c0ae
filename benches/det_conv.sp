orgbal det_conv: peak detector pair conversion and pair difference
* ==============================================================================
* det_conv.sp  detector pair conversion at the design gate amplitude
* ==============================================================================

.include spice/bias_mirror.spice
.include benches/fixtures/iref.spice

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------
* Each gate is driven through the divider's series capacitor (Ca, 8.6 um MIM)
* from the tap amplifier's output resistance at tt (774 ohm). The source
* amplitude puts 135 mV on each gate at tt, the gate amplitude of the det
* bench's 0 dB pair with the divider in its through state. A and B are in
* antiphase, as OUTP and OUTN are.
.param tone     = 216m
.param r_amp    = 774
.param t_tone   = 5n

* ------------------------------------------------------------------------------
* Supply and bias, test mode
* ------------------------------------------------------------------------------
Vsupply VDD      0        {vdd}
Xiref   VDD      IREF     iref
Vdet    DET_EN   0        {vdd}
Xbias   VDD      0        IREF DET_EN VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
* Stands in for the balun M1 gate
XMvg1   VG1      VG1      0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Gate drive: source, Ca, and the divider's 15 kohm bias resistor from VBD
* ------------------------------------------------------------------------------
Vtonea  SRC_A    0        sin(0 {tone} 2.5g {t_tone} 0 0)
Rampa   SRC_A    DRV_A    {r_amp}
XCaA    GATE_A   DRV_A    sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XRbA    VBD      GATE_A   0    sky130_fd_pr__res_high_po w=0.35 l=15.4
Vtoneb  SRC_B    0        sin(0 {tone} 2.5g {t_tone} 0 180)
Rampb   SRC_B    DRV_B    {r_amp}
XCaB    GATE_B   DRV_B    sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XRbB    VBD      GATE_B   0    sky130_fd_pr__res_high_po w=0.35 l=15.4

* ------------------------------------------------------------------------------
* Detector pair, each output on a stand-in for the comparator input
* ------------------------------------------------------------------------------
Xdut    VDD 0 GATE_A GATE_B OUTA OUTB IBLEED peak_det_pair
* About 3 pF, the comparator's input capacitance between firings. It draws no
* DC current, so it sets the settling and not the figures.
XCcmpA  OUTA     0        sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCcmpB  OUTB     0        sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

.control
set num_threads=1
save v(outa) v(outb) v(gate_a) v(gate_b)
* The outputs approach with a time constant near 65 ns at tt, so 400 ns
* leaves them within about 0.4% of the conversion at every corner.
tran 10p 400n 0 10p

* Idle outputs before the tones start
meas tran idlea find v(outa) at=4n
meas tran idleb find v(outb) at=4n

* Gate amplitudes once the outputs have settled
meas tran gamax max v(gate_a) from=380n to=400n
meas tran gamin min v(gate_a) from=380n to=400n
meas tran gbmax max v(gate_b) from=380n to=400n
meas tran gbmin min v(gate_b) from=380n to=400n

* Settled outputs, and the same 40 ns earlier for the settling check
meas tran lasta avg v(outa) from=390n to=400n
meas tran lastb avg v(outb) from=390n to=400n
meas tran earlya avg v(outa) from=350n to=360n
meas tran earlyb avg v(outb) from=350n to=360n

let conva_mv = (lasta - idlea)*1000
let convb_mv = (lastb - idleb)*1000
let conv_mv = min(conva_mv, convb_mv)
let diff_mv = (lasta - lastb)*1000
let idle_mv = max(idlea, idleb)*1000
let idle_diff_mv = (idlea - idleb)*1000
let gatea_mv = (gamax - gamin)*500
let gateb_mv = (gbmax - gbmin)*500
let drift_pct = 100*max(abs(lasta - earlya), abs(lastb - earlyb))/(conv_mv/1000)

print conv_mv conva_mv convb_mv diff_mv idle_mv idle_diff_mv
print gatea_mv gateb_mv drift_pct
.endc

.end
