* a transistor line cut short
.subckt broken VSS A B
X0 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
X1 B A sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 w=1 l=0.5
.ends broken
