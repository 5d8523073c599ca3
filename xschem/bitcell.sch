v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, logic rules} -260 -260 0 0 0.4 0.4 {}
T {Cell ratio PD/PG = 2 keeps the read bump well below the trip point at sf_hot.
Pull-up at minimum width so that the pass gate wins the write at fs_cold.} -260 -220 0 0 0.2 0.2 {}
T {Junction areas follow the mirrored logic-rule layout. The BL contact and the
VSS and VDD contacts are shared with the next row, and PG shares the Q diffusion
with PD, so a shared side gets W x 0.145 um2 and W + 0.29 um. The PU drain
has its own contact to Q (W x 0.29 um2, 2(W + 0.29) um).} -260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PU 0.42/0.15 minimum} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PD 0.84/0.15 ratio 2} 40 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PG 0.42/0.15 minimum} -170 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PU 0.42/0.15 minimum} 340 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PD 0.84/0.15 ratio 2} 340 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PG 0.42/0.15 minimum} 530 10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} -180 30 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} -180 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 280 60 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 320 90 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VSS}
