v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler clock driver: two stages for one sampler clock pin and its wire} -200 -300 0 0 0.4 0.4 {}
T {first stage: small load on the converter} -20 260 0 0 0.2 0.2 {}
T {3u/1.5u: two comparator clock gates and 10 fF of wire} 130 260 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=IN}
C {opin.sym} 0 -220 0 0 {name=p2 lab=OUT}
C {iopin.sym} 200 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l5 lab=S1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 170 30 2 0 {name=l11 lab=OUT}
C {lab_pin.sym} 170 0 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 2 0 {name=l13 lab=OUT}
C {lab_pin.sym} 130 200 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 170 230 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 200 2 0 {name=l16 lab=VSS}
