v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=INP dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INN dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=DCK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ECK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TD[6:0] dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TE[6:0] dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=D dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=DB dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=E dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=EB dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
T {INP} -55 -107 0 0 0.15 0.15 {}
T {INN} -55 -87 0 0 0.15 0.15 {}
T {DCK} -55 -47 0 0 0.15 0.15 {}
T {ECK} -55 -27 0 0 0.15 0.15 {}
T {TD[6:0]} -55 13 0 0 0.15 0.15 {}
T {TE[6:0]} -55 33 0 0 0.15 0.15 {}
T {D} 40 -107 0 0 0.15 0.15 {}
T {DB} 35 -87 0 0 0.15 0.15 {}
T {E} 40 -47 0 0 0.15 0.15 {}
T {EB} 35 -27 0 0 0.15 0.15 {}
T {VDD} -55 73 0 0 0.15 0.15 {}
T {VSS} -55 93 0 0 0.15 0.15 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
