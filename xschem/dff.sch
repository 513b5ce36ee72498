v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flip-flop, rising edge of CK (CKB must be its complement)} -200 -420 0 0 0.4 0.4 {}
T {input gate: 0.3u each way, small load on the driving flop} -60 260 0 0 0.2 0.2 {}
T {master inverter} 160 260 0 0 0.2 0.2 {}
T {keepers at minimum width, off while the gates write} 340 380 0 0 0.2 0.2 {}
T {slave gate} 560 260 0 0 0.2 0.2 {}
T {Q driver: 0.4u/0.8u for the next flop and a few fF of wire} 740 380 0 0 0.2 0.2 {}
T {minimum keeper} 960 380 0 0 0.2 0.2 {}
T {QB inverter} 1160 260 0 0 0.2 0.2 {}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=CK}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=CKB}
C {opin.sym} 0 -340 0 0 {name=p4 lab=Q}
C {opin.sym} 0 -300 0 0 {name=p5 lab=QB}
C {iopin.sym} 200 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 -300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=mb}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=m}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=f1p}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=f1p}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=m}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=f1n}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=f1n}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=CKB}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=s}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=s}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=s}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=s}
C {lab_pin.sym} 820 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1020 -70 0 0 {name=l51 lab=f2p}
C {lab_pin.sym} 1020 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=f2p}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=s}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l57 lab=s}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 1020 230 0 0 {name=l59 lab=f2n}
C {lab_pin.sym} 1020 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l61 lab=f2n}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1020 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 1220 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1400 130 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 1500 130 0 0 {name=l76 lab=VSS}
T {local wiring of Q and QB} 1380 160 0 0 0.2 0.2 {}
