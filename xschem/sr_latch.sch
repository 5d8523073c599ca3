v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch} -100 -460 0 0 0.4 0.4 {}
T {DOUT rises through M1 one stage after SOB falls. It falls through M3 and M5
into SO as SO falls, with no gate between, and M5 opens only while DOUT is high,
so a held 0 never meets a high SO. The NAND latch (M1 to M4 and the QB gate)
holds DOUT while SO and SOB are both high.} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Pull-up 3/0.15: inv_4 input and 5 fF in 60 ps at tt} 40 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=SOB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=DOUT}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Keeper 0.42/0.15, weak so that M3 and M5 win over it.
Its small gate lets QB turn it off sooner on a falling read} 340 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=DOUT}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M3 W=3 L=0.15 nf=2 mult=1 ad=0.87 pd=7.16 as=0.435 ps=3.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Pull-down 3/0.15 in two fingers, M in the middle,
shared by the keeper and the SO path} 40 -90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l9 lab=DOUT}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l10 lab=SOB}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l11 lab=M}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Keeper 0.42/0.15} 40 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 lab=M}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 W=3 L=0.15 nf=2 mult=1 ad=0.435 pd=3.58 as=0.87 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Path into SO 3/0.15, gated by DOUT itself. Two fingers with M in the middle keep
M light, so a rising DOUT pulls SO down less as M5 opens} 340 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 70 0 0 {name=l17 lab=M}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=DOUT}
C {devices/lab_pin.sym} 320 130 0 0 {name=l19 lab=SO}
C {devices/lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {QB = NAND(SO, DOUT), minimum size} 600 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=SO}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l26 lab=DOUT}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l27 lab=QB}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l30 lab=SO}
C {devices/lab_pin.sym} 620 10 0 0 {name=l31 lab=N1}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l33 lab=N1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l34 lab=DOUT}
C {devices/lab_pin.sym} 620 130 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 900 -50 0 0 {name=C1 value=1f m=1 lvs_ignore=open}
T {DOUT wire} 890 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l37 lab=DOUT}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l38 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=DOUT}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=VSS}
