* three fingers of one device, the middle one with drain and source swapped
.subckt pair VDD VSS IN OUT
X0 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.5
X1 mid IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.5 ps=3.5 w=2 l=0.5
X2 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.3 ps=2.1 w=2 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0 ps=0 w=2 l=0.5
X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 OUT VSS 1.5e-15
C1 IN OUT 2.5e-16
C2 mid VSS 7e-16
.ends pair
