* Kudra channel ladder and bench package
.include channel.param

* One lumped section: series R, L and skin branch, then shunt C and dielectric branch
.subckt kudra_channel_section A B VSS
rser A n1 {ch_r}
lser n1 n2 {ch_l}
rskin n2 B {ch_rskin}
lskin n2 B {ch_lskin}
csh B VSS {ch_c}
rdiel B n3 {ch_rdiel}
cdiel n3 VSS {ch_cdiel}
.ends kudra_channel_section

* Ten sections
.subckt kudra_channel_ten A B VSS
x1 A n1 VSS kudra_channel_section
x2 n1 n2 VSS kudra_channel_section
x3 n2 n3 VSS kudra_channel_section
x4 n3 n4 VSS kudra_channel_section
x5 n4 n5 VSS kudra_channel_section
x6 n5 n6 VSS kudra_channel_section
x7 n6 n7 VSS kudra_channel_section
x8 n7 n8 VSS kudra_channel_section
x9 n8 n9 VSS kudra_channel_section
x10 n9 B VSS kudra_channel_section
.ends kudra_channel_ten

* One leg, ch_sections long
.subckt kudra_channel_leg A B VSS
x1 A n1 VSS kudra_channel_ten
x2 n1 n2 VSS kudra_channel_ten
x3 n2 n3 VSS kudra_channel_ten
x4 n3 n4 VSS kudra_channel_ten
x5 n4 n5 VSS kudra_channel_ten
x6 n5 n6 VSS kudra_channel_ten
x7 n6 n7 VSS kudra_channel_ten
x8 n7 B VSS kudra_channel_ten
.ends kudra_channel_leg

* Both legs, uncoupled
.subckt kudra_channel INP INN OUTP OUTN VSS
xp INP OUTP VSS kudra_channel_leg
xn INN OUTN VSS kudra_channel_leg
.ends kudra_channel

* Bench package, pad and ESD capacitance at each pin
.subckt kudra_package PADP PADN VSS
cpadp PADP VSS {pad_c}
cpadn PADN VSS {pad_c}
.ends kudra_package
