v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-mode interpolator. Each of the 16 unit tails is steered to the Q branch when its WT bit is set,
else to the I branch. POL[0] and POL[1] pick which of the two pairs of a branch gets that branch's current,
so a polarity flips by steering, not by muxing clocks. The RC of the loads and the filter cap rounds the
summed currents, so the crossing moves evenly with the weight.} -100 -400 0 0 0.3 0.3 {}
T {unit tails: the VBN unit device, 50 uA each} -60 900 0 0 0.2 0.2 {}
T {steering: 1u is enough for one 50 uA tail} 180 900 0 0 0.2 0.2 {}
T {decode inverters: static, minimum size} 560 930 0 0 0.2 0.2 {}
T {polarity switches: 10u drops about 30 mV at the full 800 uA} -60 560 0 0 0.2 0.2 {}
T {pairs: 8u keeps Vgs near 0.6 V at 800 uA, so the tails keep their headroom} -60 360 0 0 0.2 0.2 {}
T {loads: about 500 ohm, 0.4 V swing at 800 uA} -60 160 0 0 0.2 0.2 {}
T {filter cap: output time constant about 80 ps} 280 160 0 0 0.2 0.2 {}
T {converter: symmetric OTA on two VBN units, rail-to-rail out} 1280 560 0 0 0.2 0.2 {}
T {XA and XB are built alike, so SCK and SCKB see the same delay} 1280 590 0 0 0.2 0.2 {}
T {sampler branch: sck_driver, one a clock} 2280 400 0 0 0.2 0.2 {}
T {logic branch: lck_driver, one a clock} 2780 400 0 0 0.2 0.2 {}

C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=I}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=Q}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=QB}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -300 -50 0 0 {name=p6 lab=POL[1:0]}
C {devices/ipin.sym} -300 -20 0 0 {name=p7 lab=WT[15:0]}
C {devices/opin.sym} -200 -200 0 0 {name=p8 lab=SCK}
C {devices/opin.sym} -200 -170 0 0 {name=p9 lab=SCKB}
C {devices/opin.sym} -200 -140 0 0 {name=p10 lab=LCK}
C {devices/opin.sym} -200 -110 0 0 {name=p11 lab=LCKB}
C {devices/iopin.sym} -300 20 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -300 50 0 0 {name=p13 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MT[15:0] l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=p14 lab=T[15:0]}
C {devices/lab_pin.sym} -20 800 0 0 {name=p15 lab=VBN}
C {devices/lab_pin.sym} 20 830 2 0 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 20 800 2 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MQ[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 2 0 {name=p18 lab=NQ}
C {devices/lab_pin.sym} 180 800 0 0 {name=p19 lab=WT[15:0]}
C {devices/lab_pin.sym} 220 830 2 0 {name=p20 lab=T[15:0]}
C {devices/lab_pin.sym} 220 800 2 0 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MI[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 2 0 {name=p22 lab=NI}
C {devices/lab_pin.sym} 380 800 0 0 {name=p23 lab=WTB[15:0]}
C {devices/lab_pin.sym} 420 830 2 0 {name=p24 lab=T[15:0]}
C {devices/lab_pin.sym} 420 800 2 0 {name=p25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=MWP[15:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 710 2 0 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 580 740 0 0 {name=p27 lab=WT[15:0]}
C {devices/lab_pin.sym} 620 770 2 0 {name=p28 lab=WTB[15:0]}
C {devices/lab_pin.sym} 620 740 2 0 {name=p29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MWN[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 830 2 0 {name=p30 lab=WTB[15:0]}
C {devices/lab_pin.sym} 580 860 0 0 {name=p31 lab=WT[15:0]}
C {devices/lab_pin.sym} 620 890 2 0 {name=p32 lab=VSS}
C {devices/lab_pin.sym} 620 860 2 0 {name=p33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 740 0 0 {name=MPP[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 710 2 0 {name=p34 lab=VDD}
C {devices/lab_pin.sym} 780 740 0 0 {name=p35 lab=POL[1:0]}
C {devices/lab_pin.sym} 820 770 2 0 {name=p36 lab=POLB[1:0]}
C {devices/lab_pin.sym} 820 740 2 0 {name=p37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MPN[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 830 2 0 {name=p38 lab=POLB[1:0]}
C {devices/lab_pin.sym} 780 860 0 0 {name=p39 lab=POL[1:0]}
C {devices/lab_pin.sym} 820 890 2 0 {name=p40 lab=VSS}
C {devices/lab_pin.sym} 820 860 2 0 {name=p41 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MSIP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=p42 lab=SIP}
C {devices/lab_pin.sym} -20 500 0 0 {name=p43 lab=POLB[0]}
C {devices/lab_pin.sym} 20 530 2 0 {name=p44 lab=NI}
C {devices/lab_pin.sym} 20 500 2 0 {name=p45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MSIN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 2 0 {name=p46 lab=SIN}
C {devices/lab_pin.sym} 180 500 0 0 {name=p47 lab=POL[0]}
C {devices/lab_pin.sym} 220 530 2 0 {name=p48 lab=NI}
C {devices/lab_pin.sym} 220 500 2 0 {name=p49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MSQP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 2 0 {name=p50 lab=SQP}
C {devices/lab_pin.sym} 380 500 0 0 {name=p51 lab=POLB[1]}
C {devices/lab_pin.sym} 420 530 2 0 {name=p52 lab=NQ}
C {devices/lab_pin.sym} 420 500 2 0 {name=p53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSQN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 2 0 {name=p54 lab=SQN}
C {devices/lab_pin.sym} 580 500 0 0 {name=p55 lab=POL[1]}
C {devices/lab_pin.sym} 620 530 2 0 {name=p56 lab=NQ}
C {devices/lab_pin.sym} 620 500 2 0 {name=p57 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=p58 lab=OUTN}
C {devices/lab_pin.sym} -20 300 0 0 {name=p59 lab=I}
C {devices/lab_pin.sym} 20 330 2 0 {name=p60 lab=SIP}
C {devices/lab_pin.sym} 20 300 2 0 {name=p61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=MA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 270 2 0 {name=p62 lab=OUTP}
C {devices/lab_pin.sym} 130 300 0 0 {name=p63 lab=IB}
C {devices/lab_pin.sym} 170 330 2 0 {name=p64 lab=SIP}
C {devices/lab_pin.sym} 170 300 2 0 {name=p65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=p66 lab=OUTP}
C {devices/lab_pin.sym} 280 300 0 0 {name=p67 lab=I}
C {devices/lab_pin.sym} 320 330 2 0 {name=p68 lab=SIN}
C {devices/lab_pin.sym} 320 300 2 0 {name=p69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 270 2 0 {name=p70 lab=OUTN}
C {devices/lab_pin.sym} 430 300 0 0 {name=p71 lab=IB}
C {devices/lab_pin.sym} 470 330 2 0 {name=p72 lab=SIN}
C {devices/lab_pin.sym} 470 300 2 0 {name=p73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MC1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 2 0 {name=p74 lab=OUTN}
C {devices/lab_pin.sym} 580 300 0 0 {name=p75 lab=Q}
C {devices/lab_pin.sym} 620 330 2 0 {name=p76 lab=SQP}
C {devices/lab_pin.sym} 620 300 2 0 {name=p77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MC2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 270 2 0 {name=p78 lab=OUTP}
C {devices/lab_pin.sym} 730 300 0 0 {name=p79 lab=QB}
C {devices/lab_pin.sym} 770 330 2 0 {name=p80 lab=SQP}
C {devices/lab_pin.sym} 770 300 2 0 {name=p81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MD1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 2 0 {name=p82 lab=OUTP}
C {devices/lab_pin.sym} 880 300 0 0 {name=p83 lab=Q}
C {devices/lab_pin.sym} 920 330 2 0 {name=p84 lab=SQN}
C {devices/lab_pin.sym} 920 300 2 0 {name=p85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=MD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 2 0 {name=p86 lab=OUTN}
C {devices/lab_pin.sym} 1030 300 0 0 {name=p87 lab=QB}
C {devices/lab_pin.sym} 1070 330 2 0 {name=p88 lab=SQN}
C {devices/lab_pin.sym} 1070 300 2 0 {name=p89 lab=VSS}

C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 2 0 {name=p90 lab=VDD}
C {devices/lab_pin.sym} 0 130 2 0 {name=p91 lab=OUTP}
C {sg13g2_pr/rppd.sym} 150 100 0 0 {name=R2 w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 70 2 0 {name=p92 lab=VDD}
C {devices/lab_pin.sym} 150 130 2 0 {name=p93 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 2 0 {name=p94 lab=OUTP}
C {devices/lab_pin.sym} 300 130 2 0 {name=p95 lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 450 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 70 2 0 {name=p96 lab=OUTP}
C {devices/lab_pin.sym} 450 130 2 0 {name=p97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 70 2 0 {name=p98 lab=OUTN}
C {devices/lab_pin.sym} 600 130 2 0 {name=p99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 70 2 0 {name=p100 lab=XA}
C {devices/lab_pin.sym} 750 130 2 0 {name=p101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 70 2 0 {name=p102 lab=XB}
C {devices/lab_pin.sym} 900 130 2 0 {name=p103 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MCT l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 2 0 {name=p104 lab=CS}
C {devices/lab_pin.sym} 1280 500 0 0 {name=p105 lab=VBN}
C {devices/lab_pin.sym} 1320 530 2 0 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 1320 500 2 0 {name=p107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 2 0 {name=p108 lab=P1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=p109 lab=OUTP}
C {devices/lab_pin.sym} 1320 330 2 0 {name=p110 lab=CS}
C {devices/lab_pin.sym} 1320 300 2 0 {name=p111 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 300 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 270 2 0 {name=p112 lab=P2}
C {devices/lab_pin.sym} 1430 300 0 0 {name=p113 lab=OUTN}
C {devices/lab_pin.sym} 1470 330 2 0 {name=p114 lab=CS}
C {devices/lab_pin.sym} 1470 300 2 0 {name=p115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=p116 lab=VDD}
C {devices/lab_pin.sym} 1280 100 0 0 {name=p117 lab=P1}
C {devices/lab_pin.sym} 1320 130 2 0 {name=p118 lab=P1}
C {devices/lab_pin.sym} 1320 100 2 0 {name=p119 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 100 0 0 {name=MLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 70 2 0 {name=p120 lab=VDD}
C {devices/lab_pin.sym} 1430 100 0 0 {name=p121 lab=P2}
C {devices/lab_pin.sym} 1470 130 2 0 {name=p122 lab=P2}
C {devices/lab_pin.sym} 1470 100 2 0 {name=p123 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 2 0 {name=p124 lab=VDD}
C {devices/lab_pin.sym} 1580 100 0 0 {name=p125 lab=P1}
C {devices/lab_pin.sym} 1620 130 2 0 {name=p126 lab=XA}
C {devices/lab_pin.sym} 1620 100 2 0 {name=p127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 2 0 {name=p128 lab=XA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p129 lab=N2}
C {devices/lab_pin.sym} 1620 330 2 0 {name=p130 lab=VSS}
C {devices/lab_pin.sym} 1620 300 2 0 {name=p131 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 100 0 0 {name=MMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 2 0 {name=p132 lab=VDD}
C {devices/lab_pin.sym} 1730 100 0 0 {name=p133 lab=P2}
C {devices/lab_pin.sym} 1770 130 2 0 {name=p134 lab=N2}
C {devices/lab_pin.sym} 1770 100 2 0 {name=p135 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=MKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 2 0 {name=p136 lab=N2}
C {devices/lab_pin.sym} 1730 300 0 0 {name=p137 lab=N2}
C {devices/lab_pin.sym} 1770 330 2 0 {name=p138 lab=VSS}
C {devices/lab_pin.sym} 1770 300 2 0 {name=p139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 2 0 {name=p140 lab=VDD}
C {devices/lab_pin.sym} 1880 100 0 0 {name=p141 lab=P2}
C {devices/lab_pin.sym} 1920 130 2 0 {name=p142 lab=XB}
C {devices/lab_pin.sym} 1920 100 2 0 {name=p143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 2 0 {name=p144 lab=XB}
C {devices/lab_pin.sym} 1880 300 0 0 {name=p145 lab=N1}
C {devices/lab_pin.sym} 1920 330 2 0 {name=p146 lab=VSS}
C {devices/lab_pin.sym} 1920 300 2 0 {name=p147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 100 0 0 {name=MMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2070 70 2 0 {name=p148 lab=VDD}
C {devices/lab_pin.sym} 2030 100 0 0 {name=p149 lab=P1}
C {devices/lab_pin.sym} 2070 130 2 0 {name=p150 lab=N1}
C {devices/lab_pin.sym} 2070 100 2 0 {name=p151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=MKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2070 270 2 0 {name=p152 lab=N1}
C {devices/lab_pin.sym} 2030 300 0 0 {name=p153 lab=N1}
C {devices/lab_pin.sym} 2070 330 2 0 {name=p154 lab=VSS}
C {devices/lab_pin.sym} 2070 300 2 0 {name=p155 lab=VSS}

C {sck_driver.sym} 2400 100 0 0 {name=xsa}
C {devices/lab_pin.sym} 2330 100 0 0 {name=p156 lab=XA}
C {devices/lab_pin.sym} 2470 100 2 0 {name=p157 lab=SCK}
C {devices/lab_pin.sym} 2400 50 0 0 {name=p158 lab=VDD}
C {devices/lab_pin.sym} 2400 150 0 0 {name=p159 lab=VSS}
C {sck_driver.sym} 2400 300 0 0 {name=xsb}
C {devices/lab_pin.sym} 2330 300 0 0 {name=p160 lab=XB}
C {devices/lab_pin.sym} 2470 300 2 0 {name=p161 lab=SCKB}
C {devices/lab_pin.sym} 2400 250 0 0 {name=p162 lab=VDD}
C {devices/lab_pin.sym} 2400 350 0 0 {name=p163 lab=VSS}
C {lck_driver.sym} 2900 100 0 0 {name=xla}
C {devices/lab_pin.sym} 2830 100 0 0 {name=p164 lab=XA}
C {devices/lab_pin.sym} 2970 100 2 0 {name=p165 lab=LCK}
C {devices/lab_pin.sym} 2900 50 0 0 {name=p166 lab=VDD}
C {devices/lab_pin.sym} 2900 150 0 0 {name=p167 lab=VSS}
C {lck_driver.sym} 2900 300 0 0 {name=xlb}
C {devices/lab_pin.sym} 2830 300 0 0 {name=p168 lab=XB}
C {devices/lab_pin.sym} 2970 300 2 0 {name=p169 lab=LCKB}
C {devices/lab_pin.sym} 2900 250 0 0 {name=p170 lab=VDD}
C {devices/lab_pin.sym} 2900 350 0 0 {name=p171 lab=VSS}
