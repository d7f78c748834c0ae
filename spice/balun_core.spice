* ==============================================================================
* balun_core.spice  CG+CS active balun core
* ==============================================================================

.subckt balun_core VDD VSS RFIN OUTP OUTN VG1 VG2

* ------------------------------------------------------------------------------
* Common-gate branch
* ------------------------------------------------------------------------------
* 13 x 5 um at about 33 uA/um, the density of M2, so that gm1/gm2 holds
* over the corners; gm1+gmb1 about 23 mS gives Rin near 42 ohm at tt
XM1   D1    G1   RFIN  VSS  sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13
+     ad=10.15 as=10.15 pd=74.06 ps=74.06
* Cascode with its gate on VDD takes ro1 out of the gain and Rin, and
* holds M1 near the Vds of M2
XM1C  OUTP  VDD  D1    VSS  sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13
+     ad=10.15 as=10.15 pd=74.06 ps=74.06

* ------------------------------------------------------------------------------
* M1 bias from the sensed pin level
* ------------------------------------------------------------------------------
* Two fingers of M1 on the same source set the gate from the DC level of
* RFIN, so M1's current follows the bias current whatever the choke drops.
XM1R  X1R   X1R   RFIN VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+     ad=1.45 as=2.9 pd=10.58 ps=21.16
* The replica node floats at RF behind RP and RF, so the replica's own gm
* shunts its channel noise instead of sending it into RFIN. CP returns the
* feed pfet's noise to VSS. RF carries no DC, so G1 sits at X1R.
XRP   VG1   X1R  VSS  sky130_fd_pr__res_high_po w=2 l=3.6
XCP   VG1   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRF   X1R   G1   VSS  sky130_fd_pr__res_high_po w=1 l=15.5
* 4 pF holds the gate at RF (16 ohm at 2.5 GHz)
XCG1  G1    VSS  sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* R1: three 56.7 ohm units (8 x 9.35 um, 75 um2 each) in series
XR1A  VDD   P1   sky130_fd_pr__res_generic_po w=8 l=9.35
XR1B  P1    P2   sky130_fd_pr__res_generic_po w=8 l=9.35
XR1C  P2    OUTP sky130_fd_pr__res_generic_po w=8 l=9.35

* ------------------------------------------------------------------------------
* Common-source branch
* ------------------------------------------------------------------------------
* 52 x 5 um: gm2 about 78 mS balances R1/Rin with R2 = 1 unit. The fingers
* keep the 5 um of the M2 replica in bias_mirror, because the kit bins its
* models by finger width. Their gates are contacted at both ends, which cuts
* the gate resistance to about 5.5 ohm.
XM2   D2    G2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52
+     ad=42.9 as=44.35 pd=277.16 ps=287.74
* Cascode scaled with M2, gate on VDD
XM2C  OUTN  VDD  D2    VSS  sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52
+     ad=42.9 as=44.35 pd=277.16 ps=287.74
* 4.6 pF against about 0.4 pF of gate puts k near 0.92, which centres the
* gain balance over the corners with the light tap load
XCC   G2    RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* 10 kohm against 14 ohm of Cc at 2.5 GHz keeps its noise off the gate
XRB   VG2   G2   VSS  sky130_fd_pr__res_high_po w=1 l=30

* R2: one unit
XR2A  VDD   OUTN sky130_fd_pr__res_generic_po w=8 l=9.35

* Cbal sets the phase of OUTN against OUTP, about 0.22 pF with 55 fF of tap
* on each output. It centres the phase between the extracted core and the
* same core with its estimated gate resistance.
XCBAL OUTN  VSS  sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

.ends balun_core
