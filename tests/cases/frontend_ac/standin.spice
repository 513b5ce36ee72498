* rx_term and ctle stand-ins giving 100 ohm at the pads and a flat pad-to-output gain

* 50 ohm legs, and the pads' differential voltage copied onto the CTLE gates
.subckt rx_term RXP RXN INP INN VCM CAL VDD VSS rterm=50
rp RXP tap {rterm}
rn RXN tap {rterm}
ctap tap VSS 10p
bp INP VSS v=v(VCM) + (v(RXP) - v(RXN)) / 2
bn INN VSS v=v(VCM) - (v(RXP) - v(RXN)) / 2
.ends

.subckt ctle INP INN OUTP OUTN VBN VDD VSS gain=2
bp OUTP VSS v=0.85 + {gain} * (v(INP) - v(INN)) / 2
bn OUTN VSS v=0.85 - {gain} * (v(INP) - v(INN)) / 2
.ends
