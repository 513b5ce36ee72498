v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=E0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=E1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DLCK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=DLCKB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ELCK dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ELCKB dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=RD0 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=RE0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=RD1 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=RE1 dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {D0} -55 -86 0 0 0.15 0.15 {}
T {E0} -55 -66 0 0 0.15 0.15 {}
T {D1} -55 -46 0 0 0.15 0.15 {}
T {E1} -55 -26 0 0 0.15 0.15 {}
T {DLCK} -55 14 0 0 0.15 0.15 {}
T {DLCKB} -55 34 0 0 0.15 0.15 {}
T {ELCK} -55 54 0 0 0.15 0.15 {}
T {ELCKB} -55 74 0 0 0.15 0.15 {}
T {RD0} 30 -66 0 0 0.15 0.15 {}
T {RE0} 30 -26 0 0 0.15 0.15 {}
T {RD1} 30 14 0 0 0.15 0.15 {}
T {RE1} 30 54 0 0 0.15 0.15 {}
T {@symname} -25 -120 0 0 0.2 0.2 {}
T {@name} 10 105 0 0 0.2 0.2 {}
