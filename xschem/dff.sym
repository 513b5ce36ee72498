v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -50 -5 -40 0 {}
L 4 -40 0 -50 5 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=D dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=CK dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=CKB dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=Q dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=QB dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} -45 -26 0 0 0.15 0.15 {}
T {CK} -35 -6 0 0 0.15 0.15 {}
T {CKB} -45 14 0 0 0.15 0.15 {}
T {Q} 35 -26 0 0 0.15 0.15 {}
T {QB} 30 -6 0 0 0.15 0.15 {}
T {@symname} -20 -60 0 0 0.2 0.2 {}
T {@name} 10 45 0 0 0.2 0.2 {}
