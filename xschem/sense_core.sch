v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense core} -100 -300 0 0 0.4 0.4 {}
T {The preamp and the StrongARM latch, the block that is drawn and extracted.
PO and PN join them inside the cell and are labelled in the layout for probing.} -100 -260 0 0 0.2 0.2 {}
C {preamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=BIAS}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l5 lab=PO}
C {devices/lab_pin.sym} 100 40 0 0 {name=l6 lab=PN}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 0 {name=l8 lab=VSS}
C {strongarm.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l9 lab=PO}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=PN}
C {devices/lab_pin.sym} 300 40 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l12 lab=OUTP}
C {devices/lab_pin.sym} 500 40 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 400 100 0 0 {name=l15 lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=BIAS}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 50 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -300 80 0 0 {name=p7 lab=OUTN}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 140 0 0 {name=p9 lab=VSS}
