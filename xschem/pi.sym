v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 4 120 -160 120 160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 20 -120 20 {}
L 4 -140 70 -120 70 {}
L 4 -140 100 -120 100 {}
L 4 120 -120 140 -120 {}
L 4 120 -90 140 -90 {}
L 4 120 -30 140 -30 {}
L 4 120 0 140 0 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=I dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=IB dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=Q dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=QB dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=POL[1:0] dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=WT[15:0] dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=SCK dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=SCKB dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=LCK dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=LCKB dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {I} -115 -127 0 0 0.2 0.2 {}
T {IB} -115 -97 0 0 0.2 0.2 {}
T {Q} -115 -67 0 0 0.2 0.2 {}
T {QB} -115 -37 0 0 0.2 0.2 {}
T {VBN} -115 13 0 0 0.2 0.2 {}
T {POL[1:0]} -115 63 0 0 0.2 0.2 {}
T {WT[15:0]} -115 93 0 0 0.2 0.2 {}
T {SCK} 115 -127 0 1 0.2 0.2 {}
T {SCKB} 115 -97 0 1 0.2 0.2 {}
T {LCK} 115 -37 0 1 0.2 0.2 {}
T {LCKB} 115 -7 0 1 0.2 0.2 {}
T {VDD} -15 -155 0 0 0.2 0.2 {}
T {VSS} -15 140 0 0 0.2 0.2 {}
T {@name} -120 -190 0 0 0.2 0.2 {}
T {@symname} -30 120 0 0 0.2 0.2 {}
