* ==============================================================================
* bias_mirror.spice  balun gate bias and switched self-test bias
* ==============================================================================

.subckt bias_mirror VDD VSS IREF DET_EN VG1 VG2 VBD IBLEED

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
* Self-test reference, 10 uA
* ------------------------------------------------------------------------------
XMtm   NTEST  IREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtsw  PTEST  DET_EN NTEST VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtd   PTEST  PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
* Holds the pfet mirror off in normal mode
XMtoff PTEST  DET_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Detector gate bias, 40 uA
* ------------------------------------------------------------------------------
XMvp1  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp2  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp3  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMvp4  VBD    PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
* An nfet Vgs at about 0.35 V overdrive puts the detector outputs near 0.45 V.
* 1/gm is about 5 kohm, small against the divider bias resistors.
XMvd   VBD    VBD    VSS  VSS sky130_fd_pr__nfet_01v8 w=3   l=1.5  ad=0.87  as=0.87  pd=6.58  ps=6.58
* Returns the tone that leaks from the dividers through their bias resistors
XCvbd  VBD    VSS    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMvoff VBD    DETB   VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Detector bleed bias, 16 uA
* ------------------------------------------------------------------------------
XMbp   BLDRN  PTEST  VDD  VDD sky130_fd_pr__pfet_01v8 w=16  l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
* Four detector sinks wide, so each w=4 l=10 sink takes 4 uA
XMbd   BLDRN  IBLEED VSS  VSS sky130_fd_pr__nfet_01v8 w=16  l=10   ad=4.64  as=4.64  pd=32.58 ps=32.58
XMbsw  IBLEED DET_EN BLDRN VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* In normal mode the sinks are held fully on, so that the idle detector
* outputs sit at VSS and rise quickly when the test starts; no current flows
* because the detector gates are at VSS too.
XMboff IBLEED DET_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends bias_mirror
