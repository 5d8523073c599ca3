v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistively loaded lvt preamp} -100 -420 0 0 0.4 0.4 {}
T {OUTP is the drain of the INN device, so OUTP rises against OUTN when INP > INN.
The tail switch sits above the current source, so the mirror gate sees only the
switch's drain swing and not a source step.} -100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=1.41 L=17.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=1.41 L=17.8 model=res_high_po spiceprefix=X mult=1}
T {R_D 4.4 kohm, 1.41 x 17.8 um, a width the kit characterises: dR/R adds under 0.5 mV at the input.
A = gm R_D is 4.9 and tau = R_D C_out 80 ps at tt} 340 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=24 L=0.3 nf=8 mult=1 ad=3.48 pd=26.32 as=4.35 ps=32.9 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=24 L=0.3 nf=8 mult=1 ad=3.48 pd=26.32 as=4.35 ps=32.9 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Pair 24/0.3, 7.2 um2 each: dVt 2.9 mV for the pair.
Moderate inversion at 66 uA a side, (I/2) R_D 0.29 V at tt} 340 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=CS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=CS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M4 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Tail switch, 40 mV at 130 uA} 190 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 170 120 0 0 {name=l15 lab=CS}
C {devices/lab_pin.sym} 130 150 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 170 180 0 0 {name=l17 lab=TD}
C {devices/lab_pin.sym} 170 150 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 280 0 0 {name=M3 W=8 L=0.15 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Tail source 8/0.15 lvt, fed by the 1 um diode: 150 uA at tt} 190 270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 170 250 0 0 {name=l19 lab=TD}
C {devices/lab_pin.sym} 130 280 0 0 {name=l20 lab=BIAS}
C {devices/lab_pin.sym} 170 310 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 170 280 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TD reservoir 2/1, gate at VDD. CS floats up to about VDD - 0.3 V between reads,
and the tail alone would take some 0.2 ns to pull it to its operating point.
M6 empties TD while EN is low, and TD takes the charge of CS when EN rises.
At 4/1 CS fell well below its operating point, which cost 17 fC a read.} 540 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 250 0 0 {name=l23 lab=TD}
C {devices/lab_pin.sym} 480 280 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 520 310 0 0 {name=l25 lab=TD}
C {devices/lab_pin.sym} 520 280 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 420 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Empties TD while EN is low, whatever the last read left there} 190 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 170 390 0 0 {name=l31 lab=TD}
C {devices/lab_pin.sym} 130 420 0 0 {name=l32 lab=ENB}
C {devices/lab_pin.sym} 170 450 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 170 420 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ENB = not EN} 840 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 120 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 780 150 0 0 {name=l36 lab=EN}
C {devices/lab_pin.sym} 820 180 0 0 {name=l37 lab=ENB}
C {devices/lab_pin.sym} 820 150 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 250 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 780 280 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 820 310 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 820 280 0 0 {name=l42 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=BIAS}
C {devices/opin.sym} -300 20 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 50 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=VSS}
