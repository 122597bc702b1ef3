v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifsize_sheet  Two devices for the size-note reader of tests/test_ifsize.py} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA
L=0.5
W=5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
T {W 5 L 0.5 nf 2, IF 2.5, 10 uA, tail} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 130 0 0 {name=MB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {W 0.84 L 0.15 nf 1, logic minimum} 340 170 0 0 0.15 0.15 {}
T {IF 99 in a note beside no device} 1000 1000 0 0 0.15 0.15 {}
