v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SO dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SOB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=DOUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {SO} -76 -26 0 0 0.12 0.12 {}
T {SOB} -76 14 0 0 0.12 0.12 {}
T {DOUT} 46 -6 0 0 0.12 0.12 {}
T {VDD} -10 -56 0 0 0.12 0.12 {}
T {VSS} -10 44 0 0 0.12 0.12 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 85 40 0 0 0.2 0.2 {}
