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
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VCM dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IREF} -55 -6 0 0 0.15 0.15 {}
T {VBN} 55 -26 0 1 0.15 0.15 {}
T {VCM} 55 14 0 1 0.15 0.15 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 20 0 0 0.2 0.2 {}
