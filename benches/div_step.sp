orgbal div_step: attenuation step of the drawn divider
* ==============================================================================
* div_step.sp  cap_div through and attenuated at 2.5 GHz
* ==============================================================================

.include ../spice/cap_div.spice
.include ../spice/bias_mirror.spice
.include fixtures/iref.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply and gate bias
* ------------------------------------------------------------------------------
VDD    VDD   0     {vdd}
XIREF  VDD   IREF  iref
XBIAS  VDD   0     IREF VDD VG1 VG2 VBD IBLEED VTB VCS VCAS bias_mirror
XMVG1  VG1   VG1   0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Divider from an ideal drive
* ------------------------------------------------------------------------------
* The tap amplifier's output sits near 1 V. The rectifier's gate is a plain
* 57 fF, its schematic input at tt (54.8 to 59.0 fF over the corners).
VIN    IN    0     dc 1.0 ac 1
.param att = 0
VATT   ATT   0     dc {att*vdd}
XDIV   VDD   0     IN OUT ATT VBD cap_div
CGATE  OUT   0     57f

* A second divider without the gate gives the step of its units alone
VBARE  INB   0     dc 1.0 ac 1
XBARE  VDD   0     INB BARE ATT VBD cap_div

.control
set num_threads=1
op
ac lin 1 2.5g 2.5g
alterparam att = 1
reset
op
ac lin 1 2.5g 2.5g

* ac1 holds the through state, ac2 the attenuated one
let w = 2*pi*2.5g
let through_ratio = abs(ac1.v(out))
let step_db = 20*log10(abs(v(out))/through_ratio)
let cin_through_ff = abs(imag(ac1.i(vin)))/w*1e15
let cin_att_ff = abs(imag(i(vin)))/w*1e15
let cin_diff_ff = cin_att_ff - cin_through_ff
let bare_step_db = 20*log10(abs(v(bare))/abs(ac1.v(bare)))
print step_db through_ratio bare_step_db cin_through_ff cin_att_ff cin_diff_ff
.endc

.end
