v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quacol_cell  6T weight latch with product and complement plates} 0 -240 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 0 -10 0 0 {name=p4 lab=WBL}
C {devices/iopin.sym} 0 20 0 0 {name=p5 lab=WBLB}
C {devices/ipin.sym} 0 50 0 0 {name=p6 lab=ACT}
C {devices/ipin.sym} 0 80 0 0 {name=p7 lab=EVAL}
C {devices/iopin.sym} 0 110 0 0 {name=p8 lab=IDLE}
C {devices/iopin.sym} 0 140 0 0 {name=p9 lab=DRIVE}
C {devices/iopin.sym} 0 170 0 0 {name=p10 lab=TOPP}
C {devices/iopin.sym} 0 200 0 0 {name=p11 lab=TOPC}
T {Latch} 340 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPQ
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the access device wins a write} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 130 0 0 {name=MNQ
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 100 0 1 {name=l5 lab=Q}
C {devices/lab_pin.sym} 380 130 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 420 160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l8 lab=VSS}
T {W 0.42 L 0.15 nf 1, IF 74 at full drive, logic minimum} 340 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPQB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 420 290 0 1 {name=l11 lab=QB}
C {devices/lab_pin.sym} 420 260 0 1 {name=l12 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the access device wins a write} 340 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=MNQB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 360 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} 380 390 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 420 420 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 390 0 1 {name=l16 lab=VSS}
T {W 0.42 L 0.15 nf 1, IF 74 at full drive, logic minimum} 340 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MAQ
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 490 0 1 {name=l17 lab=WBL}
C {devices/lab_pin.sym} 380 520 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 420 550 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} 420 520 0 1 {name=l20 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the pull-up for write margin at sf} 340 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MAQB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 620 0 1 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 380 650 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 420 680 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 420 650 0 1 {name=l24 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the pull-up for write margin at sf} 340 690 0 0 0.15 0.15 {}
T {Product} 820 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPPB1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 900 30 0 1 {name=l27 lab=PB}
C {devices/lab_pin.sym} 900 0 0 1 {name=l28 lab=VDD}
T {W 0.84 L 0.15 nf 1, IF 78 at full drive, twice the nfet for balanced edges} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 130 0 0 {name=MPPB2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 100 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 860 130 0 0 {name=l30 lab=ACT}
C {devices/lab_pin.sym} 900 160 0 1 {name=l31 lab=PB}
C {devices/lab_pin.sym} 900 130 0 1 {name=l32 lab=VDD}
T {W 0.84 L 0.15 nf 1, IF 78 at full drive, twice the nfet for balanced edges} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=MNPB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 230 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 860 260 0 0 {name=l34 lab=ACT}
C {devices/lab_pin.sym} 900 290 0 1 {name=l35 lab=NPB}
C {devices/lab_pin.sym} 900 260 0 1 {name=l36 lab=VSS}
T {W 0.42 L 0.15 nf 1, IF 74 at full drive, logic minimum} 820 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 390 0 0 {name=MNPB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 360 0 1 {name=l37 lab=NPB}
C {devices/lab_pin.sym} 860 390 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 900 420 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 900 390 0 1 {name=l40 lab=VSS}
T {W 0.42 L 0.15 nf 1, IF 74 at full drive, logic minimum} 820 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 520 0 0 {name=MPP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 490 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 860 520 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 900 550 0 1 {name=l43 lab=P}
C {devices/lab_pin.sym} 900 520 0 1 {name=l44 lab=VDD}
T {W 0.84 L 0.15 nf 1, IF 78 at full drive, twice the nfet for balanced edges} 820 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 650 0 0 {name=MNP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 620 0 1 {name=l45 lab=P}
C {devices/lab_pin.sym} 860 650 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 900 680 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 900 650 0 1 {name=l48 lab=VSS}
T {W 0.42 L 0.15 nf 1, IF 74 at full drive, logic minimum} 820 690 0 0 0.15 0.15 {}
T {Product plate} 1300 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPSPB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l50 lab=EVAL}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l51 lab=SPB}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l52 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the idle gate rises late} 1300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 130 0 0 {name=MPSPB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l54 lab=P}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l55 lab=SPB}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l56 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the idle gate rises late} 1300 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MNSPB1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l57 lab=SPB}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l58 lab=EVAL}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l59 lab=NSP}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l60 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the minimum for the two-high stack} 1300 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 390 0 0 {name=MNSPB2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l61 lab=NSP}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l62 lab=P}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l64 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the minimum for the two-high stack} 1300 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 520 0 0 {name=MPSP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l66 lab=SPB}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l67 lab=SP}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l68 lab=VDD}
T {W 0.84 L 0.15 nf 1, IF 78 at full drive, drive gate rises in 0.24 ns at ss} 1300 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 650 0 0 {name=MNSP
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 620 0 1 {name=l69 lab=SP}
C {devices/lab_pin.sym} 1340 650 0 0 {name=l70 lab=SPB}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1380 650 0 1 {name=l72 lab=VSS}
T {W 1.26 L 0.15 nf 1, IF 81 at full drive, three times the minimum so the drive gate falls first} 1300 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 780 0 0 {name=MNIP
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l73 lab=BOTP}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l74 lab=SPB}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l75 lab=IDLE}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l76 lab=VSS}
T {W 6 L 0.15 nf 2, IF 0.30 at 0.8 V and 29 at 0 V (ss, -40 C, 1.62 V), under 2.9 kOhm, plate settles to 0.1 % in 0.47 ns} 1300 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 910 0 0 {name=MNDP
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l77 lab=BOTP}
C {devices/lab_pin.sym} 1340 910 0 0 {name=l78 lab=SP}
C {devices/lab_pin.sym} 1380 940 0 1 {name=l79 lab=DRIVE}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l80 lab=VSS}
T {W 6 L 0.15 nf 2, IF 0.30 at 0.8 V and 29 at 0 V (ss, -40 C, 1.62 V), under 2.9 kOhm, plate settles to 0.1 % in 0.47 ns} 1300 950 0 0 0.15 0.15 {}
T {Complement plate} 1780 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=MPSCB1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l82 lab=EVAL}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l83 lab=SCB}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l84 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the idle gate rises late} 1780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 130 0 0 {name=MPSCB2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 100 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l86 lab=PB}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l87 lab=SCB}
C {devices/lab_pin.sym} 1860 130 0 1 {name=l88 lab=VDD}
T {W 0.42 L 0.15 nf 1, IF 76 at full drive, minimum so the idle gate rises late} 1780 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 260 0 0 {name=MNSCB1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l89 lab=SCB}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l90 lab=EVAL}
C {devices/lab_pin.sym} 1860 290 0 1 {name=l91 lab=NSC}
C {devices/lab_pin.sym} 1860 260 0 1 {name=l92 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the minimum for the two-high stack} 1780 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 390 0 0 {name=MNSCB2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 360 0 1 {name=l93 lab=NSC}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l94 lab=PB}
C {devices/lab_pin.sym} 1860 420 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1860 390 0 1 {name=l96 lab=VSS}
T {W 0.84 L 0.15 nf 1, IF 79 at full drive, twice the minimum for the two-high stack} 1780 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 520 0 0 {name=MPSC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 490 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l98 lab=SCB}
C {devices/lab_pin.sym} 1860 550 0 1 {name=l99 lab=SC}
C {devices/lab_pin.sym} 1860 520 0 1 {name=l100 lab=VDD}
T {W 0.84 L 0.15 nf 1, IF 78 at full drive, drive gate rises in 0.24 ns at ss} 1780 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 650 0 0 {name=MNSC
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 620 0 1 {name=l101 lab=SC}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l102 lab=SCB}
C {devices/lab_pin.sym} 1860 680 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1860 650 0 1 {name=l104 lab=VSS}
T {W 1.26 L 0.15 nf 1, IF 81 at full drive, three times the minimum so the drive gate falls first} 1780 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 780 0 0 {name=MNIC
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l105 lab=BOTC}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l106 lab=SCB}
C {devices/lab_pin.sym} 1860 810 0 1 {name=l107 lab=IDLE}
C {devices/lab_pin.sym} 1860 780 0 1 {name=l108 lab=VSS}
T {W 6 L 0.15 nf 2, IF 0.30 at 0.8 V and 29 at 0 V (ss, -40 C, 1.62 V), under 2.9 kOhm, plate settles to 0.1 % in 0.47 ns} 1780 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 910 0 0 {name=MNDC
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 880 0 1 {name=l109 lab=BOTC}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l110 lab=SC}
C {devices/lab_pin.sym} 1860 940 0 1 {name=l111 lab=DRIVE}
C {devices/lab_pin.sym} 1860 910 0 1 {name=l112 lab=VSS}
T {W 6 L 0.15 nf 2, IF 0.30 at 0.8 V and 29 at 0 V (ss, -40 C, 1.62 V), under 2.9 kOhm, plate settles to 0.1 % in 0.47 ns} 1780 950 0 0 0.15 0.15 {}
T {Unit capacitors} 2260 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 0 {name=CP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l113 lab=TOPP}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l114 lab=BOTP}
T {Cu 20 fF, 3 x 3 um} 2260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 130 0 0 {name=CC model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l115 lab=TOPC}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l116 lab=BOTC}
T {Cu 20 fF, 3 x 3 um} 2260 170 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 260 0 0 {name=CWP
m=1
value=1f}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l117 lab=BOTP}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l118 lab=VSS}
T {wire load estimate, bottom plate} 2260 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 390 0 0 {name=CWC
m=1
value=1f}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l119 lab=BOTC}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l120 lab=VSS}
T {wire load estimate, bottom plate} 2260 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 520 0 0 {name=CEP
m=1
value=1.04f}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l121 lab=TOPP}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l122 lab=BOTP}
T {plate edge estimate, as extracted on a drawn 3 x 3 unit} 2260 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 650 0 0 {name=CEC
m=1
value=1.04f}
C {devices/lab_pin.sym} 2320 620 0 1 {name=l123 lab=TOPC}
C {devices/lab_pin.sym} 2320 680 0 1 {name=l124 lab=BOTC}
T {plate edge estimate, as extracted on a drawn 3 x 3 unit} 2260 690 0 0 0.15 0.15 {}
