* nothing but shorted dummies
.subckt dummies VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=0.5
.ends dummies
