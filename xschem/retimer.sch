v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latency from the sampling edge to the DLCK edge that launches RDx/REx (cycle m sampled at DLCK edge n, all four leave on edge n+2):
D0 2.00 ns, E0 1.75 ns, D1 1.50 ns, E1 1.25 ns.
D1 and E1 pass through latches that are open while DLCK (ELCK) is high and close on the rising edge of DLCKB (ELCKB).
They hold the same bit a flip-flop on that edge would take, but hand it on half a cycle earlier. The tightest DLCK captures are those of E0A and E1A, 0.75 ns after their own clocks less clock-to-Q
(518 and 496 ps at ss_1v14_105c with DLCK 160 ps behind DSCK, bench/retimer.sp on the schematic).} -100 -420 0 0 0.3 0.3 {}
T {pin inverters all 0.5u/1.0u so the four clock pins load the interpolators alike} -40 160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=D0}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=E0}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=D1}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=E1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=DLCK}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=DLCKB}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=ELCK}
C {ipin.sym} -300 10 0 0 {name=p8 lab=ELCKB}
C {opin.sym} -150 -200 0 0 {name=p9 lab=RD0}
C {opin.sym} -150 -170 0 0 {name=p10 lab=RE0}
C {opin.sym} -150 -140 0 0 {name=p11 lab=RD1}
C {opin.sym} -150 -110 0 0 {name=p12 lab=RE1}
C {iopin.sym} -150 -80 0 0 {name=p13 lab=VDD}
C {iopin.sym} -150 -50 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DLCK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=dlck_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=dlck_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DLCK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=dlck_n}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=dlck_p}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=dlck_p}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=dlck_n}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {drives five flip-flops} 180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=DLCKB}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=dlckb_n}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=dlckb_n}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=DLCKB}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=dlckb_n}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=dlckb_p}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=dlckb_p}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=dlckb_n}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=VSS}
T {one latch each} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=ELCK}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=elck_n}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=elck_n}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=ELCK}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=elck_n}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=elck_p}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=elck_p}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=elck_n}
C {lab_pin.sym} 1020 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=ELCKB}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=elckb_n}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=elckb_n}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=ELCKB}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=elckb_n}
C {lab_pin.sym} 1420 30 0 0 {name=l59 lab=elckb_p}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l61 lab=elckb_p}
C {lab_pin.sym} 1380 100 0 0 {name=l62 lab=elckb_n}
C {lab_pin.sym} 1420 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l64 lab=VSS}
T {D1 latch, open while DLCKB is low} -40 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=d1d}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=dlckb_p}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=d1x}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l69 lab=d1x}
C {lab_pin.sym} -20 500 0 0 {name=l70 lab=dlckb_n}
C {lab_pin.sym} 20 530 0 0 {name=l71 lab=d1d}
C {lab_pin.sym} 20 500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l74 lab=d1x}
C {lab_pin.sym} 220 430 0 0 {name=l75 lab=d1xb}
C {lab_pin.sym} 220 400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l77 lab=d1xb}
C {lab_pin.sym} 180 500 0 0 {name=l78 lab=d1x}
C {lab_pin.sym} 220 530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l82 lab=d1xb}
C {lab_pin.sym} 420 330 0 0 {name=l83 lab=d1kp}
C {lab_pin.sym} 420 300 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l85 lab=d1kp}
C {lab_pin.sym} 380 400 0 0 {name=l86 lab=dlckb_n}
C {lab_pin.sym} 420 430 0 0 {name=l87 lab=d1x}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l89 lab=d1x}
C {lab_pin.sym} 380 500 0 0 {name=l90 lab=dlckb_p}
C {lab_pin.sym} 420 530 0 0 {name=l91 lab=d1kn}
C {lab_pin.sym} 420 500 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l93 lab=d1kn}
C {lab_pin.sym} 380 600 0 0 {name=l94 lab=d1xb}
C {lab_pin.sym} 420 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l96 lab=VSS}
T {minimum keeper, off while the gate writes} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=d1xb}
C {lab_pin.sym} 620 430 0 0 {name=l99 lab=d1a}
C {lab_pin.sym} 620 400 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l101 lab=d1a}
C {lab_pin.sym} 580 500 0 0 {name=l102 lab=d1xb}
C {lab_pin.sym} 620 530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l104 lab=VSS}
T {E1 latch, open while ELCKB is low} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l105 lab=e1d}
C {lab_pin.sym} 780 400 0 0 {name=l106 lab=elckb_p}
C {lab_pin.sym} 820 430 0 0 {name=l107 lab=e1x}
C {lab_pin.sym} 820 400 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l109 lab=e1x}
C {lab_pin.sym} 780 500 0 0 {name=l110 lab=elckb_n}
C {lab_pin.sym} 820 530 0 0 {name=l111 lab=e1d}
C {lab_pin.sym} 820 500 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l114 lab=e1x}
C {lab_pin.sym} 1020 430 0 0 {name=l115 lab=e1xb}
C {lab_pin.sym} 1020 400 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l117 lab=e1xb}
C {lab_pin.sym} 980 500 0 0 {name=l118 lab=e1x}
C {lab_pin.sym} 1020 530 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l122 lab=e1xb}
C {lab_pin.sym} 1220 330 0 0 {name=l123 lab=e1kp}
C {lab_pin.sym} 1220 300 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l125 lab=e1kp}
C {lab_pin.sym} 1180 400 0 0 {name=l126 lab=elckb_n}
C {lab_pin.sym} 1220 430 0 0 {name=l127 lab=e1x}
C {lab_pin.sym} 1220 400 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l129 lab=e1x}
C {lab_pin.sym} 1180 500 0 0 {name=l130 lab=elckb_p}
C {lab_pin.sym} 1220 530 0 0 {name=l131 lab=e1kn}
C {lab_pin.sym} 1220 500 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l133 lab=e1kn}
C {lab_pin.sym} 1180 600 0 0 {name=l134 lab=e1xb}
C {lab_pin.sym} 1220 630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l138 lab=e1xb}
C {lab_pin.sym} 1420 430 0 0 {name=l139 lab=e1a}
C {lab_pin.sym} 1420 400 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MN18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l141 lab=e1a}
C {lab_pin.sym} 1380 500 0 0 {name=l142 lab=e1xb}
C {lab_pin.sym} 1420 530 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l144 lab=VSS}
T {first capture, own clocks} -40 780 0 0 0.25 0.25 {}
C {dff.sym} 0 900 0 0 {name=x_d0a}
C {lab_pin.sym} -70 880 0 0 {name=l145 lab=d0d}
C {lab_pin.sym} -70 900 0 0 {name=l146 lab=dlck_p}
C {lab_pin.sym} -70 920 0 0 {name=l147 lab=dlck_n}
C {lab_pin.sym} 70 880 0 0 {name=l148 lab=d0a}
C {lab_pin.sym} 70 900 0 0 {name=l149 lab=d0a_b}
C {lab_pin.sym} 0 840 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 0 960 0 0 {name=l151 lab=VSS}
C {dff.sym} 300 900 0 0 {name=x_e0a}
C {lab_pin.sym} 230 880 0 0 {name=l152 lab=e0d}
C {lab_pin.sym} 230 900 0 0 {name=l153 lab=elck_p}
C {lab_pin.sym} 230 920 0 0 {name=l154 lab=elck_n}
C {lab_pin.sym} 370 880 0 0 {name=l155 lab=e0a}
C {lab_pin.sym} 370 900 0 0 {name=l156 lab=e0a_b}
C {lab_pin.sym} 300 840 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 300 960 0 0 {name=l158 lab=VSS}
T {common DLCK launch} 560 780 0 0 0.25 0.25 {}
C {dff.sym} 600 900 0 0 {name=x_d0}
C {lab_pin.sym} 530 880 0 0 {name=l159 lab=d0a}
C {lab_pin.sym} 530 900 0 0 {name=l160 lab=dlck_p}
C {lab_pin.sym} 530 920 0 0 {name=l161 lab=dlck_n}
C {lab_pin.sym} 670 880 0 0 {name=l162 lab=RD0}
C {lab_pin.sym} 670 900 0 0 {name=l163 lab=rd0_b}
C {lab_pin.sym} 600 840 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 600 960 0 0 {name=l165 lab=VSS}
C {dff.sym} 900 900 0 0 {name=x_e0}
C {lab_pin.sym} 830 880 0 0 {name=l166 lab=e0a}
C {lab_pin.sym} 830 900 0 0 {name=l167 lab=dlck_p}
C {lab_pin.sym} 830 920 0 0 {name=l168 lab=dlck_n}
C {lab_pin.sym} 970 880 0 0 {name=l169 lab=RE0}
C {lab_pin.sym} 970 900 0 0 {name=l170 lab=re0_b}
C {lab_pin.sym} 900 840 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 900 960 0 0 {name=l172 lab=VSS}
C {dff.sym} 1200 900 0 0 {name=x_d1}
C {lab_pin.sym} 1130 880 0 0 {name=l173 lab=d1a}
C {lab_pin.sym} 1130 900 0 0 {name=l174 lab=dlck_p}
C {lab_pin.sym} 1130 920 0 0 {name=l175 lab=dlck_n}
C {lab_pin.sym} 1270 880 0 0 {name=l176 lab=RD1}
C {lab_pin.sym} 1270 900 0 0 {name=l177 lab=rd1_b}
C {lab_pin.sym} 1200 840 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 1200 960 0 0 {name=l179 lab=VSS}
C {dff.sym} 1500 900 0 0 {name=x_e1}
C {lab_pin.sym} 1430 880 0 0 {name=l180 lab=e1a}
C {lab_pin.sym} 1430 900 0 0 {name=l181 lab=dlck_p}
C {lab_pin.sym} 1430 920 0 0 {name=l182 lab=dlck_n}
C {lab_pin.sym} 1570 880 0 0 {name=l183 lab=RE1}
C {lab_pin.sym} 1570 900 0 0 {name=l184 lab=re1_b}
C {lab_pin.sym} 1500 840 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1500 960 0 0 {name=l186 lab=VSS}
T {clock and stage wiring} -40 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l187 lab=dlck_n}
C {lab_pin.sym} 0 1230 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l189 lab=dlck_p}
C {lab_pin.sym} 100 1230 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l191 lab=dlckb_n}
C {lab_pin.sym} 200 1230 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l193 lab=dlckb_p}
C {lab_pin.sym} 300 1230 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l195 lab=elck_n}
C {lab_pin.sym} 400 1230 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l197 lab=elck_p}
C {lab_pin.sym} 500 1230 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l199 lab=elckb_n}
C {lab_pin.sym} 600 1230 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l201 lab=elckb_p}
C {lab_pin.sym} 700 1230 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l203 lab=d1a}
C {lab_pin.sym} 800 1230 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l205 lab=e1a}
C {lab_pin.sym} 900 1230 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l207 lab=d0a}
C {lab_pin.sym} 1000 1230 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l209 lab=e0a}
C {lab_pin.sym} 1100 1230 0 0 {name=l210 lab=VSS}
T {hold delay ahead of each first capture: two inverters with L = 0.3u, about 95 ps at ff_1v26_m5c and 170 ps at ss_1v14_105c.
With DLCK 160 ps behind DSCK, a fast decision reached x_d0a 96 ps ahead of its clock at ff and was taken a cycle early
(bench/retimer.sp, hold_sampler_margin_ps -42 ps). The delay moves every sampler output past its capturing edge,
and costs setup, of which the first capture has several hundred ps.} -40 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP19 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l212 lab=D0}
C {lab_pin.sym} 20 1530 0 0 {name=l213 lab=d0i}
C {lab_pin.sym} 20 1500 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN19 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l215 lab=d0i}
C {lab_pin.sym} -20 1600 0 0 {name=l216 lab=D0}
C {lab_pin.sym} 20 1630 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MP20 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l220 lab=d0i}
C {lab_pin.sym} 220 1530 0 0 {name=l221 lab=d0d}
C {lab_pin.sym} 220 1500 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MN20 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l223 lab=d0d}
C {lab_pin.sym} 180 1600 0 0 {name=l224 lab=d0i}
C {lab_pin.sym} 220 1630 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP21 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l228 lab=E0}
C {lab_pin.sym} 420 1530 0 0 {name=l229 lab=e0i}
C {lab_pin.sym} 420 1500 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN21 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l231 lab=e0i}
C {lab_pin.sym} 380 1600 0 0 {name=l232 lab=E0}
C {lab_pin.sym} 420 1630 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP22 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l236 lab=e0i}
C {lab_pin.sym} 620 1530 0 0 {name=l237 lab=e0d}
C {lab_pin.sym} 620 1500 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MN22 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l239 lab=e0d}
C {lab_pin.sym} 580 1600 0 0 {name=l240 lab=e0i}
C {lab_pin.sym} 620 1630 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MP23 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l244 lab=D1}
C {lab_pin.sym} 820 1530 0 0 {name=l245 lab=d1i}
C {lab_pin.sym} 820 1500 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN23 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l247 lab=d1i}
C {lab_pin.sym} 780 1600 0 0 {name=l248 lab=D1}
C {lab_pin.sym} 820 1630 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MP24 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 980 1500 0 0 {name=l252 lab=d1i}
C {lab_pin.sym} 1020 1530 0 0 {name=l253 lab=d1d}
C {lab_pin.sym} 1020 1500 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MN24 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l255 lab=d1d}
C {lab_pin.sym} 980 1600 0 0 {name=l256 lab=d1i}
C {lab_pin.sym} 1020 1630 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP25 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l260 lab=E1}
C {lab_pin.sym} 1220 1530 0 0 {name=l261 lab=e1i}
C {lab_pin.sym} 1220 1500 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN25 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l263 lab=e1i}
C {lab_pin.sym} 1180 1600 0 0 {name=l264 lab=E1}
C {lab_pin.sym} 1220 1630 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MP26 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=l268 lab=e1i}
C {lab_pin.sym} 1420 1530 0 0 {name=l269 lab=e1d}
C {lab_pin.sym} 1420 1500 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MN26 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l271 lab=e1d}
C {lab_pin.sym} 1380 1600 0 0 {name=l272 lab=e1i}
C {lab_pin.sym} 1420 1630 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l274 lab=VSS}
