v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four shift stages and DIN give the five bits of a word. On the CLK edge where LOAD is high the output flip-flops take them, Q[0] the earliest.
Between loads each output flip-flop takes back its own Q through the mux.} -100 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=DIN}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=LOAD}
C {opin.sym} -150 -200 0 0 {name=p4 lab=Q[4:0]}
C {iopin.sym} -150 -170 0 0 {name=p5 lab=VDD}
C {iopin.sym} -150 -140 0 0 {name=p6 lab=VSS}
T {clock buffer, pin inverter 0.5u/1.0u like every clock pin, second stage for nine flip-flops} -40 160 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ck_n}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ck_p}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {LOAD complement} 380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=LOAD}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=load_n}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=load_n}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=LOAD}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {shift register} -40 280 0 0 0.25 0.25 {}
C {dff.sym} 0 400 0 0 {name=x_s3}
C {lab_pin.sym} -70 380 0 0 {name=l25 lab=DIN}
C {lab_pin.sym} -70 400 0 0 {name=l26 lab=ck_p}
C {lab_pin.sym} -70 420 0 0 {name=l27 lab=ck_n}
C {lab_pin.sym} 70 380 0 0 {name=l28 lab=s3}
C {lab_pin.sym} 70 400 0 0 {name=l29 lab=s3_b}
C {lab_pin.sym} 0 340 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 0 460 0 0 {name=l31 lab=VSS}
C {dff.sym} 300 400 0 0 {name=x_s2}
C {lab_pin.sym} 230 380 0 0 {name=l32 lab=s3}
C {lab_pin.sym} 230 400 0 0 {name=l33 lab=ck_p}
C {lab_pin.sym} 230 420 0 0 {name=l34 lab=ck_n}
C {lab_pin.sym} 370 380 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 370 400 0 0 {name=l36 lab=s2_b}
C {lab_pin.sym} 300 340 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 300 460 0 0 {name=l38 lab=VSS}
C {dff.sym} 600 400 0 0 {name=x_s1}
C {lab_pin.sym} 530 380 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 530 400 0 0 {name=l40 lab=ck_p}
C {lab_pin.sym} 530 420 0 0 {name=l41 lab=ck_n}
C {lab_pin.sym} 670 380 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 670 400 0 0 {name=l43 lab=s1_b}
C {lab_pin.sym} 600 340 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 600 460 0 0 {name=l45 lab=VSS}
C {dff.sym} 900 400 0 0 {name=x_s0}
C {lab_pin.sym} 830 380 0 0 {name=l46 lab=s1}
C {lab_pin.sym} 830 400 0 0 {name=l47 lab=ck_p}
C {lab_pin.sym} 830 420 0 0 {name=l48 lab=ck_n}
C {lab_pin.sym} 970 380 0 0 {name=l49 lab=s0}
C {lab_pin.sym} 970 400 0 0 {name=l50 lab=s0_b}
C {lab_pin.sym} 900 340 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 900 460 0 0 {name=l52 lab=VSS}
T {load muxes, 0.3u gates in both directions} -40 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l53 lab=mx0}
C {lab_pin.sym} -20 700 0 0 {name=l54 lab=LOAD}
C {lab_pin.sym} 20 730 0 0 {name=l55 lab=s0}
C {lab_pin.sym} 20 700 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=s0}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=load_n}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=mx0}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l61 lab=mx0}
C {lab_pin.sym} 80 700 0 0 {name=l62 lab=load_n}
C {lab_pin.sym} 120 730 0 0 {name=l63 lab=Q[0]}
C {lab_pin.sym} 120 700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l65 lab=Q[0]}
C {lab_pin.sym} 80 600 0 0 {name=l66 lab=LOAD}
C {lab_pin.sym} 120 630 0 0 {name=l67 lab=mx0}
C {lab_pin.sym} 120 600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l69 lab=mx1}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=LOAD}
C {lab_pin.sym} 320 730 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 320 700 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=load_n}
C {lab_pin.sym} 320 630 0 0 {name=l75 lab=mx1}
C {lab_pin.sym} 320 600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=mx1}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=load_n}
C {lab_pin.sym} 420 730 0 0 {name=l79 lab=Q[1]}
C {lab_pin.sym} 420 700 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=Q[1]}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=LOAD}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=mx1}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l85 lab=mx2}
C {lab_pin.sym} 580 700 0 0 {name=l86 lab=LOAD}
C {lab_pin.sym} 620 730 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 620 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=load_n}
C {lab_pin.sym} 620 630 0 0 {name=l91 lab=mx2}
C {lab_pin.sym} 620 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l93 lab=mx2}
C {lab_pin.sym} 680 700 0 0 {name=l94 lab=load_n}
C {lab_pin.sym} 720 730 0 0 {name=l95 lab=Q[2]}
C {lab_pin.sym} 720 700 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l97 lab=Q[2]}
C {lab_pin.sym} 680 600 0 0 {name=l98 lab=LOAD}
C {lab_pin.sym} 720 630 0 0 {name=l99 lab=mx2}
C {lab_pin.sym} 720 600 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l101 lab=mx3}
C {lab_pin.sym} 880 700 0 0 {name=l102 lab=LOAD}
C {lab_pin.sym} 920 730 0 0 {name=l103 lab=s3}
C {lab_pin.sym} 920 700 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l105 lab=s3}
C {lab_pin.sym} 880 600 0 0 {name=l106 lab=load_n}
C {lab_pin.sym} 920 630 0 0 {name=l107 lab=mx3}
C {lab_pin.sym} 920 600 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l109 lab=mx3}
C {lab_pin.sym} 980 700 0 0 {name=l110 lab=load_n}
C {lab_pin.sym} 1020 730 0 0 {name=l111 lab=Q[3]}
C {lab_pin.sym} 1020 700 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l113 lab=Q[3]}
C {lab_pin.sym} 980 600 0 0 {name=l114 lab=LOAD}
C {lab_pin.sym} 1020 630 0 0 {name=l115 lab=mx3}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l117 lab=mx4}
C {lab_pin.sym} 1180 700 0 0 {name=l118 lab=LOAD}
C {lab_pin.sym} 1220 730 0 0 {name=l119 lab=DIN}
C {lab_pin.sym} 1220 700 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=DIN}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=load_n}
C {lab_pin.sym} 1220 630 0 0 {name=l123 lab=mx4}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l125 lab=mx4}
C {lab_pin.sym} 1280 700 0 0 {name=l126 lab=load_n}
C {lab_pin.sym} 1320 730 0 0 {name=l127 lab=Q[4]}
C {lab_pin.sym} 1320 700 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l129 lab=Q[4]}
C {lab_pin.sym} 1280 600 0 0 {name=l130 lab=LOAD}
C {lab_pin.sym} 1320 630 0 0 {name=l131 lab=mx4}
C {lab_pin.sym} 1320 600 0 0 {name=l132 lab=VDD}
T {output flip-flops} -40 800 0 0 0.25 0.25 {}
C {dff.sym} 0 900 0 0 {name=x_q0}
C {lab_pin.sym} -70 880 0 0 {name=l133 lab=mx0}
C {lab_pin.sym} -70 900 0 0 {name=l134 lab=ck_p}
C {lab_pin.sym} -70 920 0 0 {name=l135 lab=ck_n}
C {lab_pin.sym} 70 880 0 0 {name=l136 lab=Q[0]}
C {lab_pin.sym} 70 900 0 0 {name=l137 lab=q0_b}
C {lab_pin.sym} 0 840 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 0 960 0 0 {name=l139 lab=VSS}
C {dff.sym} 300 900 0 0 {name=x_q1}
C {lab_pin.sym} 230 880 0 0 {name=l140 lab=mx1}
C {lab_pin.sym} 230 900 0 0 {name=l141 lab=ck_p}
C {lab_pin.sym} 230 920 0 0 {name=l142 lab=ck_n}
C {lab_pin.sym} 370 880 0 0 {name=l143 lab=Q[1]}
C {lab_pin.sym} 370 900 0 0 {name=l144 lab=q1_b}
C {lab_pin.sym} 300 840 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 300 960 0 0 {name=l146 lab=VSS}
C {dff.sym} 600 900 0 0 {name=x_q2}
C {lab_pin.sym} 530 880 0 0 {name=l147 lab=mx2}
C {lab_pin.sym} 530 900 0 0 {name=l148 lab=ck_p}
C {lab_pin.sym} 530 920 0 0 {name=l149 lab=ck_n}
C {lab_pin.sym} 670 880 0 0 {name=l150 lab=Q[2]}
C {lab_pin.sym} 670 900 0 0 {name=l151 lab=q2_b}
C {lab_pin.sym} 600 840 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 600 960 0 0 {name=l153 lab=VSS}
C {dff.sym} 900 900 0 0 {name=x_q3}
C {lab_pin.sym} 830 880 0 0 {name=l154 lab=mx3}
C {lab_pin.sym} 830 900 0 0 {name=l155 lab=ck_p}
C {lab_pin.sym} 830 920 0 0 {name=l156 lab=ck_n}
C {lab_pin.sym} 970 880 0 0 {name=l157 lab=Q[3]}
C {lab_pin.sym} 970 900 0 0 {name=l158 lab=q3_b}
C {lab_pin.sym} 900 840 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 900 960 0 0 {name=l160 lab=VSS}
C {dff.sym} 1200 900 0 0 {name=x_q4}
C {lab_pin.sym} 1130 880 0 0 {name=l161 lab=mx4}
C {lab_pin.sym} 1130 900 0 0 {name=l162 lab=ck_p}
C {lab_pin.sym} 1130 920 0 0 {name=l163 lab=ck_n}
C {lab_pin.sym} 1270 880 0 0 {name=l164 lab=Q[4]}
C {lab_pin.sym} 1270 900 0 0 {name=l165 lab=q4_b}
C {lab_pin.sym} 1200 840 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1200 960 0 0 {name=l167 lab=VSS}
T {clock and LOAD wiring} -40 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l168 lab=ck_n}
C {lab_pin.sym} 0 1230 0 0 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l170 lab=ck_p}
C {lab_pin.sym} 100 1230 0 0 {name=l171 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l172 lab=load_n}
C {lab_pin.sym} 200 1230 0 0 {name=l173 lab=VSS}
