v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=IN dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=OUT dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {IN} -45 -6 0 0 0.15 0.15 {}
T {OUT} 20 -6 0 0 0.15 0.15 {}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} 10 35 0 0 0.2 0.2 {}
