v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -100 -460 0 0 0.4 0.4 {}
T {Outputs and the pair drains X, Y reset high while CLK is low.
When INP > INN, X falls first and OUTN falls, so OUTP stays high.
The cross-coupled NMOS refer their mismatch to the input at about 0.6,
so they are lvt and wide as well as the input pair.} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Cross PMOS 1.26/0.15: offset weight under 0.1, slimmed with
the cross NMOS for read energy} 340 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M3 W=3 L=0.15 nf=2 mult=1 ad=0.87 pd=7.16 as=0.435 ps=3.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=M4 W=3 L=0.15 nf=2 mult=1 ad=0.87 pd=7.16 as=0.435 ps=3.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Cross NMOS 3/0.15 lvt in two 1.5 um fingers: 8.1 mV each, short for speed.
Against 5 um here and 2 um above, the offset sigma is 4.07 mV for 4.02 mV
(schematic, tt, 20 samples, seed 11) and a read costs 0.023 pJ less.
The outputs take the outer diffusions, so X and Y, which both fall on
every read, stay light} 340 -180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=0.25 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=8 L=0.25 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Input pair 8/0.25 lvt: 5.5 mV for the pair, 7.5 mV for the whole latch} 340 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=T}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=T}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 120 0 0 {name=M0 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Tail 4/0.15} 190 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 170 90 0 0 {name=l25 lab=T}
C {devices/lab_pin.sym} 130 120 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 170 150 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 170 120 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Reset 0.42/0.15: the low half of SAE is 9 ns, and CLK stays light} 600 -330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l44 lab=VDD}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -10 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 20 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VSS}
