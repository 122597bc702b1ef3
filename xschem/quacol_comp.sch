v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quacol_comp  StrongARM latch (PMOS input) with NOR set-reset latch} 0 -240 0 0 0.4 0.4 {}
T {The CDAC top plates sit near 0.47 to 0.50 V at the MSB trial (ss to ff), so the input pair is PMOS.} 0 -80 0 0 0.2 0.2 {}
T {Each CLKC edge kicks the gates up as the tail rises. Without RP and RN the kick reaches the top plates faster than the bottom-plate drivers can hold them, and the uneven VREF and VREFN drive turns it into a code-dependent offset of 20 mV at ss.} 0 -50 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPCK
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {W 2 L 0.15 nf 1, clock inverter, tail and reset gates} 140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MNCK
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 lab=VSS}
T {W 1 L 0.15 nf 1} 140 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RP
L=42.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 200 330 0 1 {name=l10 lab=GP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l11 lab=VSS}
T {10 kohm, slows the kick into the CDAC top plates; 1.41 um wide for 0.3 % sigma, as the kick current turns each 1 % into 0.9 mV of offset} 140 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 500 0 0 {name=RN
L=42.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l12 lab=INN}
C {devices/lab_pin.sym} 200 530 0 1 {name=l13 lab=GN}
C {devices/lab_pin.sym} 180 500 0 0 {name=l14 lab=VSS}
T {10 kohm, slows the kick into the CDAC top plates; 1.41 um wide for 0.3 % sigma, as the kick current turns each 1 % into 0.9 mV of offset} 140 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MT
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l16 lab=CLKB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l18 lab=VDD}
T {W 8 L 0.15 nf 2, IF 12, tail switch, 235 uA peak, 0.1 V drop} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRT
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l107 lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l108 lab=CLKB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l110 lab=VSS}
T {W 1 L 0.15 nf 1, holds TAIL at VSS in reset, so the pair is off and its gate load on the top plates stays linear (a floating tail left the pair at threshold and put 0.08 LSB of weight error at ff)} 740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M1
L=0.35
W=68
nf=8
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l20 lab=GP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l21 lab=XA}
C {devices/lab_pin.sym} 420 200 0 1 {name=l22 lab=VDD}
T {W 68 L 0.35 nf 8, input pair, regular Vt: IF 0.3 (tt) to 1.3 (ff) in the first ns of evaluation, gm/ID 16 /V, saturated until X passes 1.5 V; 24 um2 for 1.2 mV sigma (the lvt pfet matches 1.9 times worse)} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M2
L=0.35
W=68
nf=8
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 lab=GN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=XB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l26 lab=VDD}
T {W 68 L 0.35 nf 8, input pair, regular Vt: IF 0.3 (tt) to 1.3 (ff) in the first ns of evaluation, gm/ID 16 /V, saturated until X passes 1.5 V; 24 um2 for 1.2 mV sigma (the lvt pfet matches 1.9 times worse)} 540 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M3
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l27 lab=XA}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=OB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l29 lab=OA}
C {devices/lab_pin.sym} 420 400 0 1 {name=l30 lab=VDD}
T {W 8 L 0.5 nf 2, latch PMOS, lvt: regenerates at ss once X passes 0.6 V (regular-Vt pfets took 8 to 11 ns there), 4 um2 for offset} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M4
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l31 lab=XB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l32 lab=OA}
C {devices/lab_pin.sym} 620 430 0 1 {name=l33 lab=OB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l34 lab=VDD}
T {W 8 L 0.5 nf 2, latch PMOS, lvt: regenerates at ss once X passes 0.6 V (regular-Vt pfets took 8 to 11 ns there), 4 um2 for offset} 540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M5
L=0.5
W=4
nf=2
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l35 lab=OA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l36 lab=OB}
C {devices/lab_pin.sym} 420 630 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l38 lab=VSS}
T {W 4 L 0.5 nf 2, latch NMOS, 2 um2 for offset} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6
L=0.5
W=4
nf=2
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l39 lab=OB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l40 lab=OA}
C {devices/lab_pin.sym} 620 630 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l42 lab=VSS}
T {W 4 L 0.5 nf 2, latch NMOS, 2 um2 for offset} 540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MR1
L=0.3
W=1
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l43 lab=XA}
C {devices/lab_pin.sym} 780 400 0 0 {name=l44 lab=CLKB}
C {devices/lab_pin.sym} 820 430 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l46 lab=VSS}
T {W 1 L 0.3 nf 1, reset of X to VSS; its turn-off edge starts the integration, and the kit scales this model's whole threshold shift with 1/L and 1/W (0.5/0.15 had 44 mV sigma, 0.12 LSB)} 740 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MR2
L=0.3
W=1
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
C {devices/lab_pin.sym} 980 370 0 1 {name=l47 lab=XB}
C {devices/lab_pin.sym} 940 400 0 0 {name=l48 lab=CLKB}
C {devices/lab_pin.sym} 980 430 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l50 lab=VSS}
T {W 1 L 0.3 nf 1, reset of X to VSS; its turn-off edge starts the integration, and the kit scales this model's whole threshold shift with 1/L and 1/W (0.5/0.15 had 44 mV sigma, 0.12 LSB)} 900 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=MR3
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1140 370 0 1 {name=l51 lab=OA}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l52 lab=CLKB}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l54 lab=VSS}
T {W 0.5 L 0.15 nf 1, reset to VSS within the low phase} 1060 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MR4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1300 370 0 1 {name=l55 lab=OB}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l56 lab=CLKB}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l58 lab=VSS}
T {W 0.5 L 0.15 nf 1, reset to VSS within the low phase} 1220 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPSPA
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l60 lab=OA}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l61 lab=SP_S}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l62 lab=VDD}
T {W 1 L 0.15 nf 1, NOR latch, holds between clocks} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPSPB
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=l63 lab=SP_S}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l64 lab=QN}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l65 lab=QP}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l66 lab=VDD}
T {W 1 L 0.15 nf 1} 1440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNSPA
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
C {devices/lab_pin.sym} 1520 190 0 1 {name=l67 lab=QP}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l68 lab=OA}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l70 lab=VSS}
T {W 0.42 L 0.15 nf 1} 1440 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 220 0 0 {name=MNSPB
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
C {devices/lab_pin.sym} 1680 190 0 1 {name=l71 lab=QP}
C {devices/lab_pin.sym} 1640 220 0 0 {name=l72 lab=QN}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1680 220 0 1 {name=l74 lab=VSS}
T {W 0.42 L 0.15 nf 1} 1600 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPSNA
L=0.15
W=1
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l76 lab=OB}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l77 lab=SN_S}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l78 lab=VDD}
T {W 1 L 0.15 nf 1, NOR latch, holds between clocks} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPSNB
L=0.15
W=1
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l79 lab=SN_S}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l80 lab=QP}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l81 lab=QN}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l82 lab=VDD}
T {W 1 L 0.15 nf 1} 1840 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MNSNA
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
C {devices/lab_pin.sym} 1920 190 0 1 {name=l83 lab=QN}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l84 lab=OB}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l86 lab=VSS}
T {W 0.42 L 0.15 nf 1} 1840 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 220 0 0 {name=MNSNB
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
C {devices/lab_pin.sym} 2080 190 0 1 {name=l87 lab=QN}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l88 lab=QP}
C {devices/lab_pin.sym} 2080 250 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l90 lab=VSS}
T {W 0.42 L 0.15 nf 1} 2000 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPOP
L=0.15
W=1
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l92 lab=QN}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l94 lab=VDD}
T {W 1 L 0.15 nf 1, output buffer} 2240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MNOP
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2320 90 0 1 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l96 lab=QN}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l98 lab=VSS}
T {W 0.5 L 0.15 nf 1} 2240 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPON
L=0.15
W=1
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
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l100 lab=QP}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l102 lab=VDD}
T {W 1 L 0.15 nf 1, output buffer} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=MNON
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2520 90 0 1 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l104 lab=QP}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l106 lab=VSS}
T {W 0.5 L 0.15 nf 1} 2440 160 0 0 0.15 0.15 {}
