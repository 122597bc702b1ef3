* fingers that must stay apart
.subckt apart VDD VSS A B C D
X0 D A C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X1 D A C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=1
X2 D A C VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X3 D B C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X4 D A VDD VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X5 D A C VDD sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X6 D A C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=0.5
C0 A VSS 1e-15
.ends apart
