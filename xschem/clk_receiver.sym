v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CKI dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CKIB dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CKQ dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CKQB dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=I dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=IB dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 117.5 37.5 122.5 42.5 {name=QB dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {CKI} -95 -87 0 0 0.2 0.2 {}
T {CKIB} -95 -47 0 0 0.2 0.2 {}
T {CKQ} -95 -7 0 0 0.2 0.2 {}
T {CKQB} -95 33 0 0 0.2 0.2 {}
T {I} 95 -87 0 1 0.2 0.2 {}
T {IB} 95 -47 0 1 0.2 0.2 {}
T {Q} 95 -7 0 1 0.2 0.2 {}
T {QB} 95 33 0 1 0.2 0.2 {}
T {VDD} -15 -115 0 0 0.2 0.2 {}
T {VSS} -15 100 0 0 0.2 0.2 {}
T {@name} -100 -150 0 0 0.2 0.2 {}
T {@symname} -40 70 0 0 0.2 0.2 {}
