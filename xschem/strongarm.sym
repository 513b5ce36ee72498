v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=T[6:0] dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=QB dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {INP} -55 -67 0 0 0.15 0.15 {}
T {INN} -55 -47 0 0 0.15 0.15 {}
T {CK} -55 -27 0 0 0.15 0.15 {}
T {T[6:0]} -55 -7 0 0 0.15 0.15 {}
T {Q} 35 -67 0 0 0.15 0.15 {}
T {QB} 35 -47 0 0 0.15 0.15 {}
T {VDD} -55 33 0 0 0.15 0.15 {}
T {VSS} -55 53 0 0 0.15 0.15 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
