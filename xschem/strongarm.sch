v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND set-reset latch and 7-bit sign-magnitude trim} -400 -900 0 0 0.4 0.4 {}
T {Each latch input sits on the bottom NMOS of its NAND, so both inputs see an inverted
channel whatever the stored state. On the top device the load changed with the state
and gave 2.5 mV of hysteresis at ss.} 2700 -560 0 0 0.25 0.25 {}
T {Trim: a positive code adds current on the INN side (xb), so the threshold rises.
Each weight is a stack of a bit device and a side select of the same multiplier.
The floating node of the unselected side then adds capacitance in proportion to
the code, in the same direction as the current, and the transfer stays monotonic.} 1000 -560 0 0 0.25 0.25 {}
T {Both side selects come from equal inverters. With one of them driven from outside,
the tail edge kicked the locally driven line and one sign was three times stronger.} 2100 -560 0 0 0.25 0.25 {}

C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=T[6:0]}
C {devices/opin.sym} -300 -600 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -300 -560 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -440 0 0 {name=p8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPOA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l3 lab=oa}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 lab=VDD}
T {precharge, restores the outputs within the low half at ss} 0 -680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 lab=ob}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l7 lab=oa}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=oa}
C {devices/lab_pin.sym} 420 -570 2 0 {name=l11 lab=ob}
C {devices/lab_pin.sym} 420 -600 2 0 {name=l12 lab=VDD}
T {cross pair, regeneration} 200 -680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPOB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 620 -570 2 0 {name=l15 lab=ob}
C {devices/lab_pin.sym} 620 -600 2 0 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MEQO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 2 0 {name=l17 lab=oa}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 820 -570 2 0 {name=l19 lab=ob}
C {devices/lab_pin.sym} 820 -600 2 0 {name=l20 lab=VDD}
T {equalizer, clears the last decision} 740 -680 0 0 0.2 0.2 {}

T {integrating-node precharge, three times the output one: the drawn tail and trim
array hold about 100 fF, and at 0.8u the nodes were 0.5 V short at ss} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPRA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l24 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPRB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 lab=CK}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l28 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MEQX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l29 lab=xa}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l31 lab=xb}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l32 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNXA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l33 lab=oa}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l34 lab=ob}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l35 lab=xa}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNXB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l37 lab=ob}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l38 lab=oa}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l39 lab=xb}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l40 lab=VSS}
T {cross pair, clock to D 346 ps at ss for 10 mV} 0 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINA l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l41 lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 20 30 2 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 20 0 2 0 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINB l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l45 lab=xb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 220 30 2 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 220 0 2 0 {name=l48 lab=VSS}
T {input pair, 1.2 um2 for 5 mV sigma of threshold,
and resolves 1 mV within 440 ps at ss} 0 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MKA l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l208 lab=xa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l209 lab=INN}
C {devices/lab_pin.sym} 420 30 2 0 {name=l210 lab=xa}
C {devices/lab_pin.sym} 420 0 2 0 {name=l211 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MKB l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l212 lab=xb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l213 lab=INP}
C {devices/lab_pin.sym} 620 30 2 0 {name=l214 lab=xb}
C {devices/lab_pin.sym} 620 0 2 0 {name=l215 lab=VSS}
T {kickback neutralization, half the input width with drain and source
on the opposite integrating node, so its channel matches the input
device's gate-drain charge when the comparator resolves} 400 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTAIL l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=CK}
C {devices/lab_pin.sym} 20 230 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l52 lab=VSS}
T {tail, wide so the input pair integrates fast at ss} 0 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MTA0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l53 lab=xa}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l54 lab=bit0}
C {devices/lab_pin.sym} 1020 -170 2 0 {name=l55 lab=ma0}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MTA1 l=0.4u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 2 0 {name=l57 lab=xa}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l58 lab=bit1}
C {devices/lab_pin.sym} 1220 -170 2 0 {name=l59 lab=ma1}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l60 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MTA2 l=0.4u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l61 lab=xa}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l62 lab=bit2}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l63 lab=ma2}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l64 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MTA3 l=0.4u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 2 0 {name=l65 lab=xa}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l66 lab=bit3}
C {devices/lab_pin.sym} 1620 -170 2 0 {name=l67 lab=ma3}
C {devices/lab_pin.sym} 1620 -200 2 0 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MTA4 l=0.4u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 2 0 {name=l69 lab=xa}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l70 lab=bit4}
C {devices/lab_pin.sym} 1820 -170 2 0 {name=l71 lab=ma4}
C {devices/lab_pin.sym} 1820 -200 2 0 {name=l72 lab=VSS}
T {trim unit, minimum width and L=0.4u for an LSB near 3 mV at tt} 1000 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSA0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l73 lab=ma0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=sa}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l75 lab=tail}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l76 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSA1 l=0.4u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l77 lab=ma1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l78 lab=sa}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l79 lab=tail}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l80 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSA2 l=0.4u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l81 lab=ma2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l82 lab=sa}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l84 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSA3 l=0.4u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l85 lab=ma3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l86 lab=sa}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l87 lab=tail}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l88 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSA4 l=0.4u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l89 lab=ma4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l90 lab=sa}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l92 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MTB0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l93 lab=xb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l94 lab=bit0}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l95 lab=mb0}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l96 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MTB1 l=0.4u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l97 lab=xb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l98 lab=bit1}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l99 lab=mb1}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l100 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MTB2 l=0.4u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l101 lab=xb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l102 lab=bit2}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l103 lab=mb2}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MTB3 l=0.4u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l105 lab=xb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l106 lab=bit3}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l107 lab=mb3}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l108 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MTB4 l=0.4u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 2 0 {name=l109 lab=xb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l110 lab=bit4}
C {devices/lab_pin.sym} 1820 230 2 0 {name=l111 lab=mb4}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l112 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSB0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l113 lab=mb0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l114 lab=sb}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l115 lab=tail}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l116 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MSB1 l=0.4u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l117 lab=mb1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l118 lab=sb}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l119 lab=tail}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l120 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MSB2 l=0.4u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l121 lab=mb2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l122 lab=sb}
C {devices/lab_pin.sym} 1420 430 2 0 {name=l123 lab=tail}
C {devices/lab_pin.sym} 1420 400 2 0 {name=l124 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSB3 l=0.4u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l125 lab=mb3}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l126 lab=sb}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l127 lab=tail}
C {devices/lab_pin.sym} 1620 400 2 0 {name=l128 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MSB4 l=0.4u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l129 lab=mb4}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l130 lab=sb}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l131 lab=tail}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l132 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MTA5 l=0.4u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 2 0 {name=l192 lab=xa}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l193 lab=bit5}
C {devices/lab_pin.sym} 2020 -170 2 0 {name=l194 lab=ma5}
C {devices/lab_pin.sym} 2020 -200 2 0 {name=l195 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSA5 l=0.4u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l196 lab=ma5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l197 lab=sa}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l198 lab=tail}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l199 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MTB5 l=0.4u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l200 lab=xb}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l201 lab=bit5}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l202 lab=mb5}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l203 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSB5 l=0.4u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 2 0 {name=l204 lab=mb5}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l205 lab=sb}
C {devices/lab_pin.sym} 2020 430 2 0 {name=l206 lab=tail}
C {devices/lab_pin.sym} 2020 400 2 0 {name=l207 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MSIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l134 lab=T[6]}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l135 lab=sb}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l136 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MSIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 2 0 {name=l137 lab=sb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l138 lab=T[6]}
C {devices/lab_pin.sym} 2220 30 2 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l140 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MSBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 2 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l142 lab=sb}
C {devices/lab_pin.sym} 2420 -170 2 0 {name=l143 lab=sa}
C {devices/lab_pin.sym} 2420 -200 2 0 {name=l144 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l145 lab=sa}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l146 lab=sb}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l148 lab=VSS}
T {sign select drivers, equal on both sides, sized for the 63 select gates of a line} 2180 -280 0 0 0.2 0.2 {}

T {Each magnitude bit drives its gates through a kit buffer sized with its weight. Driven from
outside, the weight-32 line sagged by 200 mV when the tail fell, and codes 31 and 32 swapped order.} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 600 0 0 {name=xbuf0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 600 0 0 {name=l300 lab=T[0]}
C {devices/lab_pin.sym} 1040 600 2 0 {name=l301 lab=bit0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 600 0 0 {name=xbuf1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 600 0 0 {name=l302 lab=T[1]}
C {devices/lab_pin.sym} 1240 600 2 0 {name=l303 lab=bit1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 600 0 0 {name=xbuf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 600 0 0 {name=l304 lab=T[2]}
C {devices/lab_pin.sym} 1440 600 2 0 {name=l305 lab=bit2}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1600 600 0 0 {name=xbuf3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1560 600 0 0 {name=l306 lab=T[3]}
C {devices/lab_pin.sym} 1640 600 2 0 {name=l307 lab=bit3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1800 600 0 0 {name=xbuf4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 600 0 0 {name=l308 lab=T[4]}
C {devices/lab_pin.sym} 1840 600 2 0 {name=l309 lab=bit4}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 2000 600 0 0 {name=xbuf5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1960 600 0 0 {name=l310 lab=T[5]}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l311 lab=bit5}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MP1A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 2 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l150 lab=oa}
C {devices/lab_pin.sym} 2820 -170 2 0 {name=l151 lab=Q}
C {devices/lab_pin.sym} 2820 -200 2 0 {name=l152 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP1B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 2 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l154 lab=QB}
C {devices/lab_pin.sym} 3020 -170 2 0 {name=l155 lab=Q}
C {devices/lab_pin.sym} 3020 -200 2 0 {name=l156 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN1A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l157 lab=Q}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l158 lab=QB}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l159 lab=n1}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l160 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN1B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 2 0 {name=l161 lab=n1}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l162 lab=oa}
C {devices/lab_pin.sym} 2820 230 2 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2820 200 2 0 {name=l164 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MP2A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 2 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l166 lab=ob}
C {devices/lab_pin.sym} 3220 -170 2 0 {name=l167 lab=QB}
C {devices/lab_pin.sym} 3220 -200 2 0 {name=l168 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MP2B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 2 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l170 lab=Q}
C {devices/lab_pin.sym} 3420 -170 2 0 {name=l171 lab=QB}
C {devices/lab_pin.sym} 3420 -200 2 0 {name=l172 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MN2A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 2 0 {name=l173 lab=QB}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l174 lab=Q}
C {devices/lab_pin.sym} 3220 30 2 0 {name=l175 lab=n2}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l176 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN2B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 2 0 {name=l177 lab=n2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l178 lab=ob}
C {devices/lab_pin.sym} 3220 230 2 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 3220 200 2 0 {name=l180 lab=VSS}
T {NAND latch, small against the comparator outputs} 2780 -280 0 0 0.2 0.2 {}
