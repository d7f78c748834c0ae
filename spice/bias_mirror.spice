* ==============================================================================
* bias_mirror.spice  balun gate bias and switched self-test bias
* ==============================================================================

.subckt bias_mirror VDD VSS IREF DET_EN VG1 VG2 VBD IBLEED VTB VCS VCAS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
XMref  IREF IREF VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Balun gate bias
* ------------------------------------------------------------------------------
* 50 uA into a pfet diode of 2 x 10 um, mirrored by 10 um fingers into the
* M1 replica (7 times) and the M2 replica (6.5 times). The width at L = 1
* keeps the feeds saturated at 1.62 V with RP's drop in balun_core.
XMbn  PBAL IREF VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbp0 PBAL PBAL VDD  VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
+     ad=2.9 as=5.8 pd=20.58 ps=41.16
* 350 uA into the M1 replica gives about 2.1 mA in M1
XMbp1 VG1  PBAL VDD  VDD sky130_fd_pr__pfet_01v8 w=140 l=1 nf=14
+     ad=20.3 as=23.2 pd=144.1 ps=164.6
* 325 uA into two fingers of M2 gives about 8.2 mA in M2
XMbp2 VG2  PBAL VDD  VDD sky130_fd_pr__pfet_01v8 w=130 l=1 nf=13
+     ad=20.3 as=20.3 pd=144.1 ps=144.1
XM2r  VG2  VG2  VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+     ad=1.45 as=2.9 pd=10.58 ps=21.16

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMenp  DETB   DET_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMenn  DETB   DET_EN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Self-test reference, 50 uA
* ------------------------------------------------------------------------------
* 50 uA charges the feed gates on PTEST within about 15 ns of DET_EN
XMtm   NTEST  IREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMtsw  PTEST  DET_EN NTEST VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMtd   PTEST  PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=50  l=1 nf=5 ad=7.25 as=8.7 pd=31.45 ps=37.74
* Holds the pfet mirror off in normal mode
XMtoff PTEST  DET_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Detector gate bias, 40 uA
* ------------------------------------------------------------------------------
XMvp1  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp2  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp3  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp4  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
* Five rectifiers' worth at the bleed density, so VBD sits one rectifier
* Vgs above the 0.2 V that Roff drops and the idle HOLD follows Roff alone
XRoff  VBD    VBR    VSS  sky130_fd_pr__res_high_po w=1 l=15
XMvd   VBR    VBR    VSS  VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12
+      ad=17.4 as=20.3 pd=123.5 ps=144.1
* Returns the tone that leaks from the dividers through their bias resistors
XCvbd  VBD    VSS    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMvoff VBD    DETB   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Detector bleed bias, 32 uA
* ------------------------------------------------------------------------------
XMbp   BLDRN  PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=32  l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* Four detector sinks wide, so each w=32 l=8 sink takes 8 uA
XMbd   BLDRN  IBLEED VSS  VSS sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
XMbsw  IBLEED DET_EN BLDRN VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* In normal mode the sinks are held fully on, so that the idle detector
* outputs sit at VSS and rise quickly when the test starts; no current flows
* because the detector gates are at VSS too.
XMboff IBLEED DET_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Tap amplifier bias, always on
* ------------------------------------------------------------------------------
* Input device replica at the amplifier's density on Rs, so that the
* amplifier's source node sits near the 0.2 V across Rs
XMttb  VTB    PBAL   VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMrin  VTB    VTB    SR   VSS sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.39 as=0.39 pd=3.26 ps=3.26
XRs    SR     VSS    VSS  sky130_fd_pr__res_high_po w=1 l=25
XCtb   VTB    VSS    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* One 10 um finger of the 36-finger current source under a second input
* replica, so it sees the amplifier's own drain voltage and the mirror
* ratio holds at about 0.2 V
XMtcs  VCS    PBAL   VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMric  VCS    VTB    SC   VSS sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.39 as=0.39 pd=3.26 ps=3.26
XMrcs  SC     VCS    VSS  VSS sky130_fd_pr__nfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Tap amplifier cascode bias, test mode only
* ------------------------------------------------------------------------------
* Cascode replica at the amplifier's density on Rx puts the cascode source
* near 0.4 V. 50 uA charges VCAS and its decoupling within about 20 ns.
XMtca  VCAS   PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=50  l=1 nf=5 ad=7.25 as=8.7 pd=31.45 ps=37.74
XMrc   VCAS   VCAS   XR   VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.37  as=0.37  pd=3.14  ps=3.14
XRx    XR     VSS    VSS  sky130_fd_pr__res_high_po w=1 l=25
XCcas  VCAS   VSS    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMcoff VCAS   DETB   VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends bias_mirror
