* three fingers of one device, one drawn the other way round, a series stack and a wider device
.subckt cell A B G VSS
X0 A G n1 VSS sg13_lv_nmos ad=10f pd=1u as=40f ps=4u w=0.15u l=0.4u pre_layout=0
X1 n1 G A VSS sg13_lv_nmos ad=60f pd=6u as=20f ps=2u w=0.15u l=0.4u pre_layout=0
X2 A G n1 VSS sg13_lv_nmos ad=30f pd=3u as=80f ps=8u w=0.15u l=0.4u pre_layout=0
X3 n1 G B VSS sg13_lv_nmos ad=5f pd=0.5u as=5f ps=0.5u w=0.15u l=0.4u pre_layout=0
X4 A G n1 VSS sg13_lv_nmos ad=1f pd=1u as=1f ps=1u w=0.3u l=0.4u pre_layout=0
Cw0 A n1 1.5e-15
.ends cell
