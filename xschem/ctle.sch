v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE: one NMOS pair, RS-CS degeneration between split tails} -200 -300 0 0 0.4 0.4 {}
T {280 ohm: output common mode
near 0.85 V at 1.27 mA} -40 -180 0 0 0.2 0.2 {}
T {80u x 0.15u: 12 um2 for about
1.1 mV offset sigma; L=0.15u
has a lower VGS than 0.13u} 160 80 0 0 0.2 0.2 {}
T {260 ohm with 1.73 pF: zero near 350 MHz,
pole near 1 GHz, about 5.5 dB of boost
at 1 GHz over DC} 380 80 0 0 0.2 0.2 {}
T {26 units each, 1.27 mA at tt;
tail VDS stays at or above
its VDSAT at ss_1v14_105c} 700 80 0 0 0.2 0.2 {}
T {wire estimates} 960 80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} 0 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=VBN}
C {iopin.sym} 200 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -40 -100 0 0 {name=R1 w=4e-6 l=4.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -70 0 0 {name=l2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 60 -100 0 0 {name=R2 w=4e-6 l=4.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 60 -70 0 0 {name=l4 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M1 l=0.15u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=SP}
C {lab_pin.sym} 200 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.15u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=SN}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R3 w=1e-6 l=0.74e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l13 lab=SP}
C {lab_pin.sym} 440 30 0 0 {name=l14 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C1 model=cap_cmim w=34.0e-6 l=34.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l15 lab=SP}
C {lab_pin.sym} 540 30 0 0 {name=l16 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3 l=1u w=2u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M4 l=1u w=2u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 800 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 840 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 840 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1020 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1020 30 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 1080 30 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 0 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 1140 30 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 1260 30 0 0 {name=l36 lab=VSS}
