orgbal tap_pair: gain match and tap load of the tap amplifier pair
* ==============================================================================
* tap_pair.sp  tap amplifier pair between the balun taps and the dividers
* ==============================================================================

.include ../spice/tap_amp_pair.spice
.include ../spice/bias_mirror.spice
.include fixtures/iref.spice
.include fixtures/quad.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply and bias, one mirror for each mode
* ------------------------------------------------------------------------------
VDD     VDD    0      {vdd}
XIREFT  VDD    IREFT  iref
XIREFN  VDD    IREFN  iref
XBIAST  VDD 0 IREFT VDD VG1T VG2T VBDT IBLEEDT VTBT VCST VCAST bias_mirror
XBIASN  VDD 0 IREFN 0   VG1N VG2N VBDN IBLEEDN VTBN VCSN VCASN bias_mirror
* Stand in for the balun M1 gate
XMVG1T  VG1T   VG1T   0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVG1N  VG1N   VG1N   0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Taps: balun output impedances (R1, and R2 behind the OUTN cascode) and quads
* ------------------------------------------------------------------------------
VSRCAT  SRCAT  0      dc 0 ac 1
RSRCAT  SRCAT  TAPAT  170
VSRCBT  SRCBT  0      dc 0 ac 1 180
RSRCBT  SRCBT  TAPBT  57
XQUADAT TAPAT  0      quad_load
XQUADBT TAPBT  0      quad_load
VSRCAN  SRCAN  0      dc 0 ac 1
RSRCAN  SRCAN  TAPAN  170
VSRCBN  SRCBN  0      dc 0 ac 1 180
RSRCBN  SRCBN  TAPBN  57
XQUADAN TAPAN  0      quad_load
XQUADBN TAPBN  0      quad_load

* Zero-volt sources read the current into each amplifier input
VINAT   TAPAT  INAT   0
VINBT   TAPBT  INBT   0
VINAN   TAPAN  INAN   0
VINBN   TAPBN  INBN   0

* ------------------------------------------------------------------------------
* Pairs in test mode (T) and normal mode (N)
* ------------------------------------------------------------------------------
XPAIRT  VDD 0 INAT INBT OUTAT OUTBT VTBT VCST VCAST tap_amp_pair
XPAIRN  VDD 0 INAN INBN OUTAN OUTBN VTBN VCSN VCASN tap_amp_pair

* The input of cap_div with its detector in the through state, 80.0 fF at tt
* (schematics, AC at 2.5 GHz). A plain capacitor keeps the load the same in
* every view and at every corner, so that the bench judges the pair alone.
CLOADAT OUTAT  0      80f
CLOADBT OUTBT  0      80f
CLOADAN OUTAN  0      80f
CLOADBN OUTBN  0      80f

.control
set num_threads=1
op
ac lin 1 2.5g 2.5g

* Gains from each tap to its output
let gain_a = abs(v(outat)/v(inat))
let gain_b = abs(v(outbt)/v(inbt))
let ratio_db = 20*log10(gain_a/gain_b)

* Tap input capacitance in both modes
let w = 2*pi*2.5e9
let cin_at = imag(i(vinat)/v(inat))/w*1e15
let cin_bt = imag(i(vinbt)/v(inbt))/w*1e15
let cin_an = imag(i(vinan)/v(inan))/w*1e15
let cin_bn = imag(i(vinbn)/v(inbn))/w*1e15
let cin_t = (cin_at + cin_bt + abs(cin_at - cin_bt))/2
let cin_n = (cin_an + cin_bn + abs(cin_an - cin_bn))/2
let cin_ff = (cin_t + cin_n + abs(cin_t - cin_n))/2

* Tap ratio change on entering test mode
let tap_test = abs(v(tapat)/v(tapbt))
let tap_normal = abs(v(tapan)/v(tapbn))
let shift_db = 20*log10(tap_test/tap_normal)

print gain_a
print gain_b
print ratio_db
print cin_at
print cin_bt
print cin_an
print cin_bn
print cin_ff
print shift_db
.endc

.end
