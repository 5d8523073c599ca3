v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver and write mux} -300 -300 0 0 0.4 0.4 {}
T {With WE high, DIN = 1 pulls BLB of the selected column low and DIN = 0 pulls BL low.
Nothing drives the bitlines while WE is low.} -300 -260 0 0 0.2 0.2 {}
T {Data inverter} -320 -160 0 0 0.25 0.25 {}
T {minimum, drives one 2 um gate} -260 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l2 lab=DIN}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l3 lab=DINB}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 0 {name=l5 lab=DINB}
C {devices/lab_pin.sym} -320 60 0 0 {name=l6 lab=DIN}
C {devices/lab_pin.sym} -280 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 60 0 0 {name=l8 lab=VSS}
T {Pull-downs} -20 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M4 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l9 lab=WBL}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=DINB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=FOOT}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M5 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l13 lab=WBLB}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l14 lab=DIN}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l15 lab=FOOT}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l16 lab=VSS}
T {2/0.15 in two fingers for each device of the three-high stack.
The selected cell flips about 165 ps after WL at fs_cold, well inside a 3 ns WL pulse.} -20 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M3 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l17 lab=FOOT}
C {devices/lab_pin.sym} 80 60 0 0 {name=l18 lab=WE}
C {devices/lab_pin.sym} 120 90 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 60 0 0 {name=l20 lab=VSS}
T {Write mux} 380 -300 0 0 0.25 0.25 {}
T {2/0.15 in two fingers, BL drain in the inner diffusion} 380 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M6 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=BL0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=WSEL0}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=WBL}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M7 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l25 lab=BLB0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=WSEL0}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l27 lab=WBLB}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M8 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l29 lab=BL1}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l30 lab=WSEL1}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l31 lab=WBL}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=M9 W=2 L=0.15 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l33 lab=BLB1}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l34 lab=WSEL1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l35 lab=WBLB}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l36 lab=VSS}
C {devices/ipin.sym} -600 -100 0 0 {name=p1 lab=DIN}
C {devices/ipin.sym} -600 -70 0 0 {name=p2 lab=WE}
C {devices/ipin.sym} -600 -40 0 0 {name=p3 lab=WSEL0}
C {devices/ipin.sym} -600 -10 0 0 {name=p4 lab=WSEL1}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=BL0}
C {devices/iopin.sym} -600 50 0 0 {name=p6 lab=BLB0}
C {devices/iopin.sym} -600 80 0 0 {name=p7 lab=BL1}
C {devices/iopin.sym} -600 110 0 0 {name=p8 lab=BLB1}
C {devices/iopin.sym} -600 140 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 170 0 0 {name=p10 lab=VSS}
