* The cells of bench model
* amp
.subckt amp IN OUT VDD VSS
XR1 VDD OUT VSS rppd w=1e-6 l=2e-6 m=1 b=0
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends amp

* unused
.subckt unused A B
XR1 A B B rppd w=1e-6 l=5e-6 m=1 b=0
.ends unused

* top
.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS amp
X2 MID OUT VDD VSS
+ amp
.ends top
