v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VBN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -55 -46 0 0 0.15 0.15 {}
T {INN} -55 -6 0 0 0.15 0.15 {}
T {VBN} -55 34 0 0 0.15 0.15 {}
T {OUTP} 55 -26 0 1 0.15 0.15 {}
T {OUTN} 55 14 0 1 0.15 0.15 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 20 0 0 0.2 0.2 {}
