v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense core} -400 -560 0 0 0.4 0.4 {}
T {SL drives the preamp's INP and SLB its INN. The tail switch takes SAE as it is.
The latch reads PO against PN, so reading 1 (SL above SLB) pulls LN and then SOB low.
The bias turns on as PRE_B rises and off once LP or LN has fallen, and stays off
until PRE_B falls again.} -400 -520 0 0 0.2 0.2 {}
C {preamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 lab=SL}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l2 lab=SLB}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 lab=SAE}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=BIAS}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l5 lab=PO}
C {devices/lab_pin.sym} 100 40 0 0 {name=l6 lab=PN}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 0 {name=l8 lab=VSS}
C {strongarm.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l9 lab=PO}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=PN}
C {devices/lab_pin.sym} 300 40 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l12 lab=LP}
C {devices/lab_pin.sym} 500 40 0 0 {name=l13 lab=LN}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 400 100 0 0 {name=l15 lab=VSS}
T {Bias: eight R_D units (R1 to R8) into the diode, 33 uA at tt, mirrored 1:4
to the tail. (I/2) R_D tracks the passives: 0.29 V at tt and 0.43 V at ff_hot,
at most 0.67 of the pair's threshold. The diode runs at low current density,
so V_GS moves little with VDD and temperature.} -100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R1 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 200 330 0 0 {name=l21 lab=RB1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R2 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l23 lab=RB1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l24 lab=RB2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R3 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l26 lab=RB2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l27 lab=RB3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=R4 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l168 lab=RB3}
C {devices/lab_pin.sym} 500 330 0 0 {name=l169 lab=RB4}
C {devices/lab_pin.sym} 480 300 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R5 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l171 lab=RB4}
C {devices/lab_pin.sym} 600 330 0 0 {name=l172 lab=RB5}
C {devices/lab_pin.sym} 580 300 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=R6 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l174 lab=RB5}
C {devices/lab_pin.sym} 700 330 0 0 {name=l175 lab=RB6}
C {devices/lab_pin.sym} 680 300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R7 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l177 lab=RB6}
C {devices/lab_pin.sym} 800 330 0 0 {name=l178 lab=RB7}
C {devices/lab_pin.sym} 780 300 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R8 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l180 lab=RB7}
C {devices/lab_pin.sym} 900 330 0 0 {name=l181 lab=RS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 700 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Switch 8/0.15 lvt at the foot of the string. It passes about 0.8 V, so it is
lvt and wide to keep its drop small at ss_cold. While it is open the string sits
at VDD with no current, and its charge lifts BIAS when it closes, so the
tail current is up by the strobe on every read, the first included.} 890 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 670 0 0 {name=l16 lab=RS}
C {devices/lab_pin.sym} 830 700 0 0 {name=l17 lab=BIASEN}
C {devices/lab_pin.sym} 870 730 0 0 {name=l18 lab=BIAS}
C {devices/lab_pin.sym} 870 700 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {BIASEN = not BIASENB} 340 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 620 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 280 650 0 0 {name=l242 lab=BIASENB}
C {devices/lab_pin.sym} 320 680 0 0 {name=l243 lab=BIASEN}
C {devices/lab_pin.sym} 320 650 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l245 lab=BIASEN}
C {devices/lab_pin.sym} 280 800 0 0 {name=l246 lab=BIASENB}
C {devices/lab_pin.sym} 320 830 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Diode 2/0.15, one finger of the tail} 40 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l35 lab=BIAS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l36 lab=BIAS}
C {devices/lab_pin.sym} 20 510 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Holds BIAS low while off,
so the tail stays off with SAE high} 340 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 450 0 0 {name=l39 lab=BIAS}
C {devices/lab_pin.sym} 280 480 0 0 {name=l40 lab=BIASENB}
C {devices/lab_pin.sym} 320 510 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Cuts the tail straight from FLAG,
two gates ahead of BIASENB} 540 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 450 0 0 {name=l231 lab=BIAS}
C {devices/lab_pin.sym} 480 480 0 0 {name=l232 lab=FLAG}
C {devices/lab_pin.sym} 520 510 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 520 480 0 0 {name=l234 lab=VSS}
T {BIASENB = NAND(PRE_B, FLAGB)} -100 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -20 650 0 0 {name=l44 lab=PRE_B}
C {devices/lab_pin.sym} 20 680 0 0 {name=l45 lab=BIASENB}
C {devices/lab_pin.sym} 20 650 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 650 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 620 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 130 650 0 0 {name=l48 lab=FLAGB}
C {devices/lab_pin.sym} 170 680 0 0 {name=l49 lab=BIASENB}
C {devices/lab_pin.sym} 170 650 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l51 lab=BIASENB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l52 lab=PRE_B}
C {devices/lab_pin.sym} 20 830 0 0 {name=l53 lab=NB1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 0 {name=l55 lab=NB1}
C {devices/lab_pin.sym} -20 930 0 0 {name=l56 lab=FLAGB}
C {devices/lab_pin.sym} 20 960 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 20 930 0 0 {name=l58 lab=VSS}
T {Latch output buffers. Equal loads on LP and LN, and the
output latch and DOUT stay off the regenerating nodes.} 980 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l60 lab=LP}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l61 lab=SON}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M20 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l63 lab=SON}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l64 lab=LP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -350 0 0 {name=M23 W=3 L=0.15 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -380 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l68 lab=LN}
C {devices/lab_pin.sym} 1170 -320 0 0 {name=l69 lab=SOBN}
C {devices/lab_pin.sym} 1170 -350 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -200 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -230 0 0 {name=l71 lab=SOBN}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l72 lab=LN}
C {devices/lab_pin.sym} 1170 -170 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1170 -200 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l76 lab=SON}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l77 lab=SO}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SO, SOB drivers 2/4: they also sink DOUT on a falling read} 1280 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l79 lab=SO}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l80 lab=SON}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -350 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -380 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1430 -350 0 0 {name=l84 lab=SOBN}
C {devices/lab_pin.sym} 1470 -320 0 0 {name=l85 lab=SOB}
C {devices/lab_pin.sym} 1470 -350 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -200 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -230 0 0 {name=l87 lab=SOB}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l88 lab=SOBN}
C {devices/lab_pin.sym} 1470 -170 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l90 lab=VSS}
T {Decision flag: IDLE = NOR(SON, SOBN), FLAG = NAND(IDLE, FLAGB), FLAGB = NAND(PRE_B, FLAG).
FLAG sets once the latch has decided and clears only while PRE_B is low.} 980 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l92 lab=SON}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l93 lab=NI1}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l95 lab=NI1}
C {devices/lab_pin.sym} 980 420 0 0 {name=l96 lab=SOBN}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l97 lab=IDLE}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l99 lab=IDLE}
C {devices/lab_pin.sym} 980 560 0 0 {name=l100 lab=SON}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 560 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 530 0 0 {name=l103 lab=IDLE}
C {devices/lab_pin.sym} 1130 560 0 0 {name=l104 lab=SOBN}
C {devices/lab_pin.sym} 1170 590 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1170 560 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l108 lab=IDLE}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l109 lab=FLAG}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 270 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1430 300 0 0 {name=l112 lab=FLAGB}
C {devices/lab_pin.sym} 1470 330 0 0 {name=l113 lab=FLAG}
C {devices/lab_pin.sym} 1470 300 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l115 lab=FLAG}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l116 lab=IDLE}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l117 lab=NF1}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l119 lab=NF1}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l120 lab=FLAGB}
C {devices/lab_pin.sym} 1320 610 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l124 lab=PRE_B}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l125 lab=FLAGB}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 300 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l128 lab=FLAG}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l129 lab=FLAGB}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l131 lab=FLAGB}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l132 lab=PRE_B}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l133 lab=NF2}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l135 lab=NF2}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l136 lab=FLAG}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l138 lab=VSS}
T {Strobe: CLK follows SAE through one R_D unit into lvt gate capacitance and the
CLK inverter, a replica of R_D C_out. 150 ps at tt and 220 ps at ss_cold, so that
A (1 - exp(-t / tau)) is 3.4 or more at every corner. CLK falls through the same RC
after SAE falls, which only delays the latch reset.} 1980 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l140 lab=SAE}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l141 lab=RA}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l143 lab=RA}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l144 lab=SAE}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2150 300 0 0 {name=R11 W=1.2 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 270 0 0 {name=l147 lab=RA}
C {devices/lab_pin.sym} 2150 330 0 0 {name=l148 lab=RB}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 450 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {C_rep 2/0.5 lvt} 2190 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2170 420 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2130 450 0 0 {name=l151 lab=RB}
C {devices/lab_pin.sym} 2170 480 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 2170 450 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2350 300 0 0 {name=M32 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 270 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2330 300 0 0 {name=l155 lab=RB}
C {devices/lab_pin.sym} 2370 330 0 0 {name=l156 lab=CLK}
C {devices/lab_pin.sym} 2370 300 0 0 {name=l157 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2350 450 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CLK driver 2/4} 2390 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2370 420 0 0 {name=l158 lab=CLK}
C {devices/lab_pin.sym} 2330 450 0 0 {name=l159 lab=RB}
C {devices/lab_pin.sym} 2370 480 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 2370 450 0 0 {name=l161 lab=VSS}
C {devices/capa.sym} 2000 -300 0 0 {name=C1 value=2f m=1 lvs_ignore=open}
C {devices/capa.sym} 2100 -300 0 0 {name=C2 value=2f m=1 lvs_ignore=open}
C {devices/capa.sym} 2200 -300 0 0 {name=C3 value=1f m=1 lvs_ignore=open}
T {Wires to the output latch and the latch clock} 1980 -380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l162 lab=SO}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l164 lab=SOB}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l166 lab=CLK}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l167 lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=SL}
C {devices/ipin.sym} -400 -70 0 0 {name=p2 lab=SLB}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=PRE_B}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=SO}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=SOB}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=VSS}
