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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DIN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LOAD dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q[4:0] dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {DIN} -55 -26 0 0 0.15 0.15 {}
T {CLK} -55 -6 0 0 0.15 0.15 {}
T {LOAD} -55 14 0 0 0.15 0.15 {}
T {Q[4:0]} 15 -6 0 0 0.15 0.15 {}
T {@symname} -25 -80 0 0 0.2 0.2 {}
T {@name} 10 65 0 0 0.2 0.2 {}
