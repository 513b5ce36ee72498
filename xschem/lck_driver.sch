v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic clock driver: four stages, fan-out about 3, sized for up to about 300 fF} -200 -300 0 0 0.4 0.4 {}
T {first stage: small load on the converter} -20 260 0 0 0.2 0.2 {}
T {2u P: the low trip point ends the output's high phase early, against the converter's late fall} 130 -100 0 0 0.2 0.2 {}
T {7u/5u: a lower trip point brings the output's rise back, which the retimer captures on} 280 260 0 0 0.2 0.2 {}
T {24u/12u: the retimer, four demux5 and div5 clock pins and their wire} 430 -100 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 170 30 2 0 {name=l11 lab=S2}
C {lab_pin.sym} 170 0 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 2 0 {name=l13 lab=S2}
C {lab_pin.sym} 130 200 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 170 230 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 200 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3P l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 320 30 2 0 {name=l19 lab=S3}
C {lab_pin.sym} 320 0 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 2 0 {name=l21 lab=S3}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 320 230 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 200 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M4P l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 430 0 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 470 30 2 0 {name=l27 lab=OUT}
C {lab_pin.sym} 470 0 2 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M4N l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 2 0 {name=l29 lab=OUT}
C {lab_pin.sym} 430 200 0 0 {name=l30 lab=S3}
C {lab_pin.sym} 470 230 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 470 200 2 0 {name=l32 lab=VSS}
