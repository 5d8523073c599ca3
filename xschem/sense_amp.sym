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
B 5 -122.5 -62.5 -117.5 -57.5 {name=SL dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SLB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PRE_B dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SAE dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=SO dir=out}
B 5 117.5 17.5 122.5 22.5 {name=SOB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {SL} -96 -66 0 0 0.12 0.12 {}
T {SLB} -96 -26 0 0 0.12 0.12 {}
T {PRE_B} -96 14 0 0 0.12 0.12 {}
T {SAE} -96 54 0 0 0.12 0.12 {}
T {SO} 76 -26 0 0 0.12 0.12 {}
T {SOB} 70 14 0 0 0.12 0.12 {}
T {VDD} -10 -76 0 0 0.12 0.12 {}
T {VSS} -10 64 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 60 0 0 0.2 0.2 {}
