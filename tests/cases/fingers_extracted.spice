* pair, extracted by Magic
.subckt pair VDD VSS A B G
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=1 l=0.15
X2 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.2k ps=10.29 w=10 l=1
X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 A G 1.5e-16
.ends pair
