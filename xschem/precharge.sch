v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge, equalize and read mux} -100 -260 0 0 0.4 0.4 {}
T {Bitline pairs and SL/SLB precharge to VDD while PRE_B is low.
The read mux passes a split near VDD, so PMOS pass gates are used.} -100 -220 0 0 0.2 0.2 {}
T {BL0, BLB0} -20 -120 0 0 0.25 0.25 {}
T {0.84/0.15: BL restored
from 0 V in 0.7 ns at ss_cold} -10 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=BL0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=PRE_B}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=BLB0}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=VDD}
T {0.42/0.15 equalize,
the precharge sets the level} 190 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=BL0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=PRE_B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=BLB0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
T {BL1, BLB1} 380 -120 0 0 0.25 0.25 {}
T {as BL0, BLB0} 390 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=PRE_B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=BL1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=PRE_B}
C {devices/lab_pin.sym} 520 30 0 0 {name=l19 lab=BLB1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=BL1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=PRE_B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=BLB1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {SL, SLB} 780 -120 0 0 0.25 0.25 {}
T {0.84/0.15: SL with the preamp
load restored in 1.7 ns at ss_cold} 790 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=PRE_B}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=SL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=PRE_B}
C {devices/lab_pin.sym} 920 30 0 0 {name=l31 lab=SLB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 lab=SL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=PRE_B}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=SLB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
T {Read mux} -20 180 0 0 0.25 0.25 {}
T {4/0.15 in two 2 um fingers, SL drain in the middle diffusion.
The pfet bin of 1 um fingers has a negative Vsat at ff and 105 C.
SL carries about 60 fF of preamp input, so the mux resistance delays
the split. At 2 um, SL was 87 mV apart 150 ps after WL at ss_cold,
against 98 mV at 4 um.} -10 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M10 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 lab=BL0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=RSEL_B0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l39 lab=SL}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M11 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l41 lab=BLB0}
C {devices/lab_pin.sym} 80 300 0 0 {name=l42 lab=RSEL_B0}
C {devices/lab_pin.sym} 120 330 0 0 {name=l43 lab=SLB}
C {devices/lab_pin.sym} 120 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M12 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l45 lab=BL1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l46 lab=RSEL_B1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l47 lab=SL}
C {devices/lab_pin.sym} 420 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M13 W=4 L=0.15 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l49 lab=BLB1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l50 lab=RSEL_B1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l51 lab=SLB}
C {devices/lab_pin.sym} 520 300 0 0 {name=l52 lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=SL}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=SLB}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=PRE_B}
C {devices/ipin.sym} -300 110 0 0 {name=p8 lab=RSEL_B0}
C {devices/ipin.sym} -300 140 0 0 {name=p9 lab=RSEL_B1}
C {devices/iopin.sym} -300 170 0 0 {name=p10 lab=VDD}
