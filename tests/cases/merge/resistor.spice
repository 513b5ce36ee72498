.subckt cell A G VSS
X0 A G n1 VSS sg13_lv_nmos ad=10f pd=1u as=40f ps=4u w=0.15u l=0.4u
R0 n1 VSS 100
.ends
