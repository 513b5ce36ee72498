* ctle stand-in with gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) and a known supply current
* Ideal sources drive the outputs through rout, 1 ohm unless a test gives it, so the bench's loads
* do not move the poles. offset is a differential added at the outputs.
.subckt ctle INP INN OUTP OUTN VBN VDD VSS gain=1.5 fz=500meg fp1=2g fp2=4g supply=2.5m common=0.85
+ rout=1 offset=0 tail=0.3

* zero at fz and pole at fp1; eout makes up the divider's loss of fz/fp1
ein lead_in VSS INP INN 1
rlead lead_in lead 1k
clead lead_in lead {1 / (6.283185307 * 1k * fz)}
rshunt lead VSS {1k * fz / (fp1 - fz)}

* second pole
eout pole_in VSS lead VSS {gain * fp1 / fz}
rpole pole_in pole 1k
cpole pole VSS {1 / (6.283185307 * 1k * fp2)}

* outputs and supply
bp drivep VSS v={common} + ({offset} + v(pole)) / 2
bn driven VSS v={common} - ({offset} + v(pole)) / 2
routp drivep OUTP {rout}
routn driven OUTN {rout}
isupply VDD VSS {supply}

* Named as in the real cell so that the bench's operating-point probes resolve: the tail device
* xm3 with its drain sp held at tail, and the pair device xm1 from sp to a drain at the rest level
* of OUTN, its gate at VDD. They are fed from internal sources, not from VDD.
vtail sp VSS {tail}
vdrain pair_drain VSS {common - offset / 2}
xm3 sp VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
xm1 pair_drain VDD sp VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
