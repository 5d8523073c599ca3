v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch} -100 -460 0 0 0.4 0.4 {}
T {SO and SOB reach only gates here, so nothing in this cell can pull on the sense amplifier's outputs.
A read of 1 (SOB low) pulls DOUT up through M1 and DB down through M12, a read of 0 (SO low) pulls
DOUT down through M5 and DB up through M13. Both nodes are driven, so even a short SO or SOB pulse
leaves the minimum-length keeper (M6 to M9) on one side, and it resolves within a few of its time
constants. While SO and SOB are both high every driver is off and the keeper holds DOUT.} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {DOUT pull-up 2/0.15, one stage after SOB. Larger
couples more of SOB's reset edge onto DOUT} 40 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=SOB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=DOUT}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {DOUT pull-down 1.5/0.15, gate CLR} 40 -90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l13 lab=DOUT}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l14 lab=CLR}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CLR = not SO, P 1 / N 0.42: only
the rising edge is timed} 340 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=CLR}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l9 lab=CLR}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l10 lab=SO}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SET = not SOB, P 1 / N 0.42} 340 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l42 lab=SOB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l43 lab=SET}
C {devices/lab_pin.sym} 320 150 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l45 lab=SET}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 lab=SOB}
C {devices/lab_pin.sym} 320 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {DB pull-down 1/0.15, gate SET: DB leads DOUT on a read of 1} 40 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 lab=DB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l50 lab=SET}
C {devices/lab_pin.sym} 20 330 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {DB pull-up 1/0.15, one stage after SO} 40 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l54 lab=SO}
C {devices/lab_pin.sym} 20 180 0 0 {name=l55 lab=DB}
C {devices/lab_pin.sym} 20 150 0 0 {name=l56 lab=VDD}
T {Keeper, all 0.42/0.15. At minimum length it regenerates fast,
and each driver above is at least twice the keeper device it fights} 600 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=DOUT}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 lab=DB}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l21 lab=DB}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l22 lab=DOUT}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=DB}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l27 lab=DOUT}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l29 lab=DOUT}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l30 lab=DB}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 1200 -50 0 0 {name=C1 value=1f m=1 lvs_ignore=open}
T {DOUT wire} 1190 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l33 lab=DOUT}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l34 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=DOUT}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=VSS}
