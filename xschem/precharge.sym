v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=BL0 dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=BLB0 dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=BL1 dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=BLB1 dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=SL dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=SLB dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PRE_B dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=RSEL_B0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=RSEL_B1 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
L 4 -60 -100 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
T {BL0} -68 -76 0 0 0.12 0.12 {}
T {BLB0} -30 -76 0 0 0.12 0.12 {}
T {BL1} 12 -76 0 0 0.12 0.12 {}
T {BLB1} 50 -76 0 0 0.12 0.12 {}
T {SL} -26 64 0 0 0.12 0.12 {}
T {SLB} 12 64 0 0 0.12 0.12 {}
T {PRE_B} -96 -46 0 0 0.12 0.12 {}
T {RSEL_B0} -96 -6 0 0 0.12 0.12 {}
T {RSEL_B1} -96 34 0 0 0.12 0.12 {}
T {VDD} 70 -6 0 0 0.12 0.12 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 105 60 0 0 0.2 0.2 {}
