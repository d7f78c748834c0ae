orgbal offset of the detector pair and comparator
* ==============================================================================
* offset.sp  detector pair and comparator offset at equal tones
* ==============================================================================

.include spice/orgbal_selftest.spice
.include benches/fixtures/iref.spice
.include benches/fixtures/quad.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tone    = 63m
.param ratio_a = 1
.param ratio_b = 1
.param tone_on = 1
.param trim    = 0
.param fire    = 1

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply VDD      0        {vdd}
Xiref   VDD      IREF     iref
Xbias   VDD      0        IREF DET_EN VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
* Stands in for the balun M1 gate
XMvg1   VG1      VG1      0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Control lines through kit cells
* ------------------------------------------------------------------------------
Vdet    DET_SRC  0        {vdd}
Rdet    DET_SRC  DET_IN   1k
XbufDet DET_IN   0 0 VDD VDD DET_EN sky130_fd_sc_hd__buf_2
Ratta   ATT_A    0        1k
Rattb   ATT_B    0        1k
Rcmpen  VDD      CMP_EN   1k

* One clock pulse at fire, 6.25 ns high as at 80 MHz
Vclk    CLK_SRC  0        pulse(0 {vdd} {fire} 100p 100p 6.15n 1)
Rclk    CLK_SRC  CLK_IN   50
XbufClk CLK_IN   0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Taps: balun output impedance (R1, and R2 behind the OUTN cascode), mixer quad load
* ------------------------------------------------------------------------------
* Amplitudes are set for 63 mV at each tap from the AC ratios
Vtapa   SRC_A    0        dc 1.0 ac 1   sin(1.0 {tone_on*tone/ratio_a} 2.5g 0 0 0)
Rtapa   SRC_A    TAPA     170
Vtapb   SRC_B    0        dc 1.0 ac -1  sin(1.0 {tone_on*tone/ratio_b} 2.5g 0 0 180)
Rtapb   SRC_B    TAPB     57
XquadA  TAPA     0        quad_load
XquadB  TAPB     0        quad_load

* ------------------------------------------------------------------------------
* Self-test level
* ------------------------------------------------------------------------------
Xst     VDD 0 TAPA TAPB VBD IBLEED VTB VCS VCAS CLK ATT_A ATT_B CMP_EN CMP_OUT
+       orgbal_selftest
XbufOut CMP_OUT  0 0 VDD VDD CMP_LOAD sky130_fd_sc_hd__buf_2

* Bisection current into the A detector gate, zero during the tone
Itrim   0        xst.gate_a {trim}

.control
set num_threads=1

* Tap ratios at 2.5 GHz
ac lin 1 2.5g 2.5g
let gain_a = mag(v(tapa))
let gain_b = mag(v(tapb))
alterparam ratio_a = $&gain_a
alterparam ratio_b = $&gain_b
reset

* Tone settle, comparator held in reset
save v(xst.cmp_inp) v(xst.cmp_inn) v(tapa) v(tapb)
tran 10p 320n 0 10p
let det_diff = v(xst.cmp_inp) - v(xst.cmp_inn)
meas tran detdiff_v avg det_diff from=280n to=320n
meas tran tapa_pk  max  v(tapa) from=300n to=320n
meas tran tapb_pk  max  v(tapb) from=300n to=320n
set detdiff = $&detdiff_v
set tapa = $&tapa_pk
set tapb = $&tapb_pk

* DC bisection of the comparator, tones off; each step starts from reset.
* Shell variables carry the bounds, because every tran opens a new plot.
alterparam tone_on = 0
alterparam fire = 5n
set low  = -3e-6
set high = 3e-6
set trip = 0
repeat 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam trim = $middle
  reset
  save v(xst.cmp_inp) v(xst.cmp_inn) v(cmp_out) v(vdd)
  tran 10p 14n 0 20p
  let in_diff = v(xst.cmp_inp) - v(xst.cmp_inn)
  meas tran diff_before find in_diff at=4.9n
  meas tran out_after   find v(cmp_out) at=13.5n
  let half = v(vdd)[0]/2
  if out_after gt half
    set high = $middle
  else
    set low = $middle
  end
  set trip = $&diff_before
end

let tapa_mv    = ($tapa - 1.0)*1000
let tapb_mv    = ($tapb - 1.0)*1000
let detdiff_mv = $detdiff*1000
let compos_mv  = $trip*1000
let offset_mv  = detdiff_mv - compos_mv
print tapa_mv tapb_mv
print detdiff_mv compos_mv offset_mv
.endc

.end
