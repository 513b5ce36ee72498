v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-stage shift counter with d0 = NOR(q1, q2): states q0q1q2 run 000, 100, 110, 011, 001.
The unused states 010, 101 and 111 reach 001 or 011 within two clocks, so no reset is needed.
LOAD is a flip-flop set from NOR(q0, q2), so it is high in state 100 only. CLK200 = NOT q1 rises entering 001 and falls entering 110,
which is the edge where the demultiplexers load, so words change at the falling edge, 3 ns after the rising one.} -100 -460 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {opin.sym} -150 -200 0 0 {name=p2 lab=LOAD}
C {opin.sym} -150 -170 0 0 {name=p3 lab=CLK200}
C {iopin.sym} -150 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -150 -110 0 0 {name=p5 lab=VSS}
T {clock buffer, pin inverter 0.5u/1.0u like every clock pin} -40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ck_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ck_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ck_n}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ck_p}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {feedback NOR} 380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=nor_mid}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=nor_mid}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=d0}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=d0}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=q2}
C {lab_pin.sym} 520 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l32 lab=VSS}
T {counter} -40 280 0 0 0.25 0.25 {}
C {dff.sym} 0 400 0 0 {name=x_f0}
C {lab_pin.sym} -70 380 0 0 {name=l33 lab=d0}
C {lab_pin.sym} -70 400 0 0 {name=l34 lab=ck_p}
C {lab_pin.sym} -70 420 0 0 {name=l35 lab=ck_n}
C {lab_pin.sym} 70 380 0 0 {name=l36 lab=q0}
C {lab_pin.sym} 70 400 0 0 {name=l37 lab=q0_b}
C {lab_pin.sym} 0 340 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 0 460 0 0 {name=l39 lab=VSS}
C {dff.sym} 300 400 0 0 {name=x_f1}
C {lab_pin.sym} 230 380 0 0 {name=l40 lab=q0}
C {lab_pin.sym} 230 400 0 0 {name=l41 lab=ck_p}
C {lab_pin.sym} 230 420 0 0 {name=l42 lab=ck_n}
C {lab_pin.sym} 370 380 0 0 {name=l43 lab=q1}
C {lab_pin.sym} 370 400 0 0 {name=l44 lab=q1_b}
C {lab_pin.sym} 300 340 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 300 460 0 0 {name=l46 lab=VSS}
C {dff.sym} 600 400 0 0 {name=x_f2}
C {lab_pin.sym} 530 380 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 530 400 0 0 {name=l48 lab=ck_p}
C {lab_pin.sym} 530 420 0 0 {name=l49 lab=ck_n}
C {lab_pin.sym} 670 380 0 0 {name=l50 lab=q2}
C {lab_pin.sym} 670 400 0 0 {name=l51 lab=q2_b}
C {lab_pin.sym} 600 340 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 600 460 0 0 {name=l53 lab=VSS}
T {LOAD flip-flop, set from state 000 so LOAD comes straight from a register} -40 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 20 630 0 0 {name=l56 lab=nl_mid}
C {lab_pin.sym} 20 600 0 0 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l58 lab=nl_mid}
C {lab_pin.sym} -20 700 0 0 {name=l59 lab=q2}
C {lab_pin.sym} 20 730 0 0 {name=l60 lab=dl}
C {lab_pin.sym} 20 700 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l62 lab=dl}
C {lab_pin.sym} 80 800 0 0 {name=l63 lab=q0}
C {lab_pin.sym} 120 830 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 120 800 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=dl}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=q2}
C {lab_pin.sym} 20 830 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l69 lab=VSS}
C {dff.sym} 900 400 0 0 {name=x_fl}
C {lab_pin.sym} 830 380 0 0 {name=l102 lab=dl}
C {lab_pin.sym} 830 400 0 0 {name=l103 lab=ck_p}
C {lab_pin.sym} 830 420 0 0 {name=l104 lab=ck_n}
C {lab_pin.sym} 970 380 0 0 {name=l105 lab=load_q}
C {lab_pin.sym} 970 400 0 0 {name=l106 lab=load_qb}
C {lab_pin.sym} 900 340 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 900 460 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l71 lab=load_qb}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=LOAD}
C {lab_pin.sym} 320 600 0 0 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MN7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l74 lab=LOAD}
C {lab_pin.sym} 280 700 0 0 {name=l75 lab=load_qb}
C {lab_pin.sym} 320 730 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l77 lab=VSS}
T {1.6u/0.8u for four demultiplexers and about 10 fF of wire} 260 860 0 0 0.2 0.2 {}
T {CLK200 driver} 560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=q1_b}
C {lab_pin.sym} 620 630 0 0 {name=l80 lab=clk200_n}
C {lab_pin.sym} 620 600 0 0 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l82 lab=clk200_n}
C {lab_pin.sym} 580 700 0 0 {name=l83 lab=q1_b}
C {lab_pin.sym} 620 730 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l87 lab=clk200_n}
C {lab_pin.sym} 820 630 0 0 {name=l88 lab=CLK200}
C {lab_pin.sym} 820 600 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MN9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l90 lab=CLK200}
C {lab_pin.sym} 780 700 0 0 {name=l91 lab=clk200_n}
C {lab_pin.sym} 820 730 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l93 lab=VSS}
T {2.0u/1.0u for the root of the logic clock tree (about 50 fF)} 760 860 0 0 0.2 0.2 {}
T {local wiring} -40 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1060 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1030 0 0 {name=l94 lab=ck_n}
C {lab_pin.sym} 0 1090 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1060 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1030 0 0 {name=l96 lab=ck_p}
C {lab_pin.sym} 100 1090 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1060 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1030 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 200 1090 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1060 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1030 0 0 {name=l100 lab=q1_b}
C {lab_pin.sym} 300 1090 0 0 {name=l101 lab=VSS}
