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
B 5 -122.5 -62.5 -117.5 -57.5 {name=DIN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=WSEL0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=WSEL1 dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=BL0 dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=BLB0 dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=BL1 dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=BLB1 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VDD dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -60 -100 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
T {DIN} -96 -66 0 0 0.12 0.12 {}
T {WE} -96 -26 0 0 0.12 0.12 {}
T {WSEL0} -96 14 0 0 0.12 0.12 {}
T {WSEL1} -96 54 0 0 0.12 0.12 {}
T {BL0} -68 -76 0 0 0.12 0.12 {}
T {BLB0} -30 -76 0 0 0.12 0.12 {}
T {BL1} 12 -76 0 0 0.12 0.12 {}
T {BLB1} 50 -76 0 0 0.12 0.12 {}
T {VDD} 70 -46 0 0 0.12 0.12 {}
T {VSS} 70 34 0 0 0.12 0.12 {}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 105 60 0 0 0.2 0.2 {}
