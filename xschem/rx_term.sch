v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 ohm termination, AC coupling to the CTLE and the calibration short} -200 -300 0 0 0.4 0.4 {}
T {50 ohm each, w=10u for
the signal current} -40 80 0 0 0.2 0.2 {}
T {centre tap decap, 1.35 pF} 160 80 0 0 0.2 0.2 {}
T {1.5 pF coupling, bottom plate
on the pad side; 166 k keeps
over 100 ns at ff, 1.14 V and
105 C, where the CAL switch
leaks (320 ns at tt)} 300 80 0 0 0.2 0.2 {}
T {CAL inverter} 660 80 0 0 0.2 0.2 {}
T {PMOS only, because VCM is near VDD.
250u across INP and INN rejects the
data by more than 20 dB up to 1 GHz;
a wider switch loads the pads} 860 80 0 0 0.2 0.2 {}
T {10u ties hold the
common mode at VCM} 1120 80 0 0 0.2 0.2 {}
T {wire estimates, the pad side
holds the MIM bottom plate} 1320 80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=RXP}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=RXN}
C {opin.sym} 0 -220 0 0 {name=p3 lab=INP}
C {opin.sym} 0 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=VCM}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=CAL}
C {iopin.sym} 200 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RXP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CT}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R2 w=10e-6 l=1.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=RXN}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=CT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=CT}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=RXP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=RXN}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R3 w=0.5e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=VCM}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R4 w=0.5e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 560 30 0 0 {name=l14 lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -60 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 660 -60 0 0 {name=l16 lab=CAL}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=CALB}
C {lab_pin.sym} 700 -60 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 10 0 0 {name=l19 lab=CALB}
C {lab_pin.sym} 660 40 0 0 {name=l20 lab=CAL}
C {lab_pin.sym} 700 70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 700 40 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M3 l=0.13u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 860 0 0 0 {name=l24 lab=CALB}
C {lab_pin.sym} 900 30 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 900 0 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 1100 -60 0 0 {name=l28 lab=CALB}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 1140 -60 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 40 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 10 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 1100 40 0 0 {name=l32 lab=CALB}
C {lab_pin.sym} 1140 70 0 0 {name=l33 lab=INN}
C {lab_pin.sym} 1140 40 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l35 lab=RXP}
C {lab_pin.sym} 1320 30 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1380 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l37 lab=RXN}
C {lab_pin.sym} 1380 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l39 lab=INP}
C {lab_pin.sym} 1440 30 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 1500 30 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l43 lab=CT}
C {lab_pin.sym} 1560 30 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 0 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=CALB}
C {lab_pin.sym} 1620 30 0 0 {name=l46 lab=VSS}
