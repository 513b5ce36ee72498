v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=LOAD dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CLK200 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {CLK} -55 -6 0 0 0.15 0.15 {}
T {LOAD} 20 -26 0 0 0.15 0.15 {}
T {CLK200} 10 14 0 0 0.15 0.15 {}
T {@symname} -25 -60 0 0 0.2 0.2 {}
T {@name} 10 45 0 0 0.2 0.2 {}
