v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail reference and CTLE input common mode} -200 -300 0 0 0.4 0.4 {}
T {unit reference: 50 uA at VBN by definition} -80 80 0 0 0.2 0.2 {}
T {5 k with 0.6 pF keeps the
interpolator's kickback off
the reference diode} 160 80 0 0 0.2 0.2 {}
T {3 units, 150 uA} 380 80 0 0 0.2 0.2 {}
T {VCM sits 80 mV below VDD so that
the CTLE tail keeps its headroom
at ss_1v14_105c; 500 ohm also holds
VCM firm while CAL is asserted} 560 80 0 0 0.2 0.2 {}
T {wire estimates} 860 80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=IREF}
C {opin.sym} 0 -220 0 0 {name=p2 lab=VBN}
C {opin.sym} 0 -180 0 0 {name=p3 lab=VCM}
C {iopin.sym} 200 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 860 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 940 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1020 0 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
