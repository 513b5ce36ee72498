* rx_term stand-in with a known termination, coupling and CAL switch
.subckt rx_term RXP RXN INP INN VCM CAL VDD VSS
+ rterm=50 lseries=1e-18 cpads=1e-18 ccouple=2p rbias=70k ron=5 cswitch=1

* termination legs to a decoupled centre tap
lp RXP legp {lseries}
ln RXN legn {lseries}
rp legp tap {rterm}
rn legn tap {rterm}
ctap tap VSS 10p
cpads RXP RXN {cpads}

* coupling and gate bias
ccp RXP INP {ccouple}
ccn RXN INN {ccouple}
rbp INP VCM {rbias}
rbn INN VCM {rbias}

* CAL switches, in series with cswitch (1 F is a short in the sweep)
* A B-source conductance serves as the switch, because ngspice keeps an sw switch open in .ac.
bsp INP capp i=v(INP, capp) * (v(CAL) > 0.6 ? 1 / {ron} : 1e-12)
bsn INN capn i=v(INN, capn) * (v(CAL) > 0.6 ? 1 / {ron} : 1e-12)
csp capp VCM {cswitch}
csn capn VCM {cswitch}
.ends
