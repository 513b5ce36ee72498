v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver: two inverters per phase. The first stage isolates the 50 ohm pad from the
interpolator gates, the second is deliberately weak so that its ramp into the interpolator pairs is
slow enough (a few hundred ps) for the I and Q currents to overlap.} -80 -300 0 0 0.3 0.3 {}
T {stage 1: small input load on the pad} -60 170 0 0 0.2 0.2 {}
T {stage 2: weak on purpose, the ramp sets interpolator linearity} 170 170 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=CKI}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=CKIB}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=CKQ}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=CKQB}
C {devices/opin.sym} -100 -200 0 0 {name=p5 lab=I}
C {devices/opin.sym} -100 -170 0 0 {name=p6 lab=IB}
C {devices/opin.sym} -100 -140 0 0 {name=p7 lab=Q}
C {devices/opin.sym} -100 -110 0 0 {name=p8 lab=QB}
C {devices/iopin.sym} -200 -60 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p10 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 2 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 20 -50 2 0 {name=p12 lab=NI}
C {devices/lab_pin.sym} -20 -80 0 0 {name=p13 lab=CKI}
C {devices/lab_pin.sym} 20 -80 2 0 {name=p14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=p15 lab=NI}
C {devices/lab_pin.sym} -20 80 0 0 {name=p16 lab=CKI}
C {devices/lab_pin.sym} 20 110 2 0 {name=p17 lab=VSS}
C {devices/lab_pin.sym} 20 80 2 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -80 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -110 2 0 {name=p19 lab=VDD}
C {devices/lab_pin.sym} 270 -50 2 0 {name=p20 lab=I}
C {devices/lab_pin.sym} 230 -80 0 0 {name=p21 lab=NI}
C {devices/lab_pin.sym} 270 -80 2 0 {name=p22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 80 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 50 2 0 {name=p23 lab=I}
C {devices/lab_pin.sym} 230 80 0 0 {name=p24 lab=NI}
C {devices/lab_pin.sym} 270 110 2 0 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 270 80 2 0 {name=p26 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 2 0 {name=p27 lab=VDD}
C {devices/lab_pin.sym} 520 -50 2 0 {name=p28 lab=NIB}
C {devices/lab_pin.sym} 480 -80 0 0 {name=p29 lab=CKIB}
C {devices/lab_pin.sym} 520 -80 2 0 {name=p30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 50 2 0 {name=p31 lab=NIB}
C {devices/lab_pin.sym} 480 80 0 0 {name=p32 lab=CKIB}
C {devices/lab_pin.sym} 520 110 2 0 {name=p33 lab=VSS}
C {devices/lab_pin.sym} 520 80 2 0 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -80 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -110 2 0 {name=p35 lab=VDD}
C {devices/lab_pin.sym} 770 -50 2 0 {name=p36 lab=IB}
C {devices/lab_pin.sym} 730 -80 0 0 {name=p37 lab=NIB}
C {devices/lab_pin.sym} 770 -80 2 0 {name=p38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 80 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 50 2 0 {name=p39 lab=IB}
C {devices/lab_pin.sym} 730 80 0 0 {name=p40 lab=NIB}
C {devices/lab_pin.sym} 770 110 2 0 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 770 80 2 0 {name=p42 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 2 0 {name=p43 lab=VDD}
C {devices/lab_pin.sym} 1020 -50 2 0 {name=p44 lab=NQ}
C {devices/lab_pin.sym} 980 -80 0 0 {name=p45 lab=CKQ}
C {devices/lab_pin.sym} 1020 -80 2 0 {name=p46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 2 0 {name=p47 lab=NQ}
C {devices/lab_pin.sym} 980 80 0 0 {name=p48 lab=CKQ}
C {devices/lab_pin.sym} 1020 110 2 0 {name=p49 lab=VSS}
C {devices/lab_pin.sym} 1020 80 2 0 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -80 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -110 2 0 {name=p51 lab=VDD}
C {devices/lab_pin.sym} 1270 -50 2 0 {name=p52 lab=Q}
C {devices/lab_pin.sym} 1230 -80 0 0 {name=p53 lab=NQ}
C {devices/lab_pin.sym} 1270 -80 2 0 {name=p54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 80 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 50 2 0 {name=p55 lab=Q}
C {devices/lab_pin.sym} 1230 80 0 0 {name=p56 lab=NQ}
C {devices/lab_pin.sym} 1270 110 2 0 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 1270 80 2 0 {name=p58 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 2 0 {name=p59 lab=VDD}
C {devices/lab_pin.sym} 1520 -50 2 0 {name=p60 lab=NQB}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=p61 lab=CKQB}
C {devices/lab_pin.sym} 1520 -80 2 0 {name=p62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 2 0 {name=p63 lab=NQB}
C {devices/lab_pin.sym} 1480 80 0 0 {name=p64 lab=CKQB}
C {devices/lab_pin.sym} 1520 110 2 0 {name=p65 lab=VSS}
C {devices/lab_pin.sym} 1520 80 2 0 {name=p66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -80 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -110 2 0 {name=p67 lab=VDD}
C {devices/lab_pin.sym} 1770 -50 2 0 {name=p68 lab=QB}
C {devices/lab_pin.sym} 1730 -80 0 0 {name=p69 lab=NQB}
C {devices/lab_pin.sym} 1770 -80 2 0 {name=p70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 80 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 50 2 0 {name=p71 lab=QB}
C {devices/lab_pin.sym} 1730 80 0 0 {name=p72 lab=NQB}
C {devices/lab_pin.sym} 1770 110 2 0 {name=p73 lab=VSS}
C {devices/lab_pin.sym} 1770 80 2 0 {name=p74 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 2 0 {name=p75 lab=NI}
C {devices/lab_pin.sym} 300 -170 2 0 {name=p76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 2 0 {name=p77 lab=NIB}
C {devices/lab_pin.sym} 800 -170 2 0 {name=p78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 2 0 {name=p79 lab=NQ}
C {devices/lab_pin.sym} 1300 -170 2 0 {name=p80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 2 0 {name=p81 lab=NQB}
C {devices/lab_pin.sym} 1800 -170 2 0 {name=p82 lab=VSS}
