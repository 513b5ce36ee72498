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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RXP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RXN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=INP dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=INN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VCM dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CAL dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {RXP} -55 -66 0 0 0.15 0.15 {}
T {RXN} -55 -26 0 0 0.15 0.15 {}
T {VCM} -55 14 0 0 0.15 0.15 {}
T {CAL} -55 54 0 0 0.15 0.15 {}
T {INP} 55 -46 0 1 0.15 0.15 {}
T {INN} 55 -6 0 1 0.15 0.15 {}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 64 0 0 0.15 0.15 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} -30 -10 0 0 0.2 0.2 {}
