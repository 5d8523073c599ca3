v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BIAS dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CLK dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {INP} -76 -86 0 0 0.12 0.12 {}
T {INN} -76 -46 0 0 0.12 0.12 {}
T {EN} -76 -6 0 0 0.12 0.12 {}
T {BIAS} -76 34 0 0 0.12 0.12 {}
T {CLK} -76 74 0 0 0.12 0.12 {}
T {OUTP} 46 -46 0 0 0.12 0.12 {}
T {OUTN} 46 34 0 0 0.12 0.12 {}
T {VDD} -10 -116 0 0 0.12 0.12 {}
T {VSS} -10 104 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 100 0 0 0.2 0.2 {}
