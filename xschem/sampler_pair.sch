v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data and edge samplers of one half, on the same CTLE outputs} -400 -400 0 0 0.4 0.4 {}

C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=DCK}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=ECK}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=TD[6:0]}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=TE[6:0]}
C {devices/opin.sym} -250 -300 0 0 {name=p7 lab=D}
C {devices/opin.sym} -250 -260 0 0 {name=p8 lab=DB}
C {devices/opin.sym} -250 -220 0 0 {name=p9 lab=E}
C {devices/opin.sym} -250 -180 0 0 {name=p10 lab=EB}
C {devices/iopin.sym} -250 -140 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -250 -100 0 0 {name=p12 lab=VSS}

C {strongarm.sym} 0 -200 0 0 {name=xdata}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l3 lab=DCK}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l4 lab=TD[6:0]}
C {devices/lab_pin.sym} 80 -260 2 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 80 -240 2 0 {name=l6 lab=DB}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l8 lab=VSS}

C {strongarm.sym} 0 100 0 0 {name=xedge}
C {devices/lab_pin.sym} -80 40 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} -80 60 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} -80 80 0 0 {name=l11 lab=ECK}
C {devices/lab_pin.sym} -80 100 0 0 {name=l12 lab=TE[6:0]}
C {devices/lab_pin.sym} 80 40 2 0 {name=l13 lab=E}
C {devices/lab_pin.sym} 80 60 2 0 {name=l14 lab=EB}
C {devices/lab_pin.sym} -80 140 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -80 160 0 0 {name=l16 lab=VSS}
