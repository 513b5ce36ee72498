* stage test
.include "HEADER"
.include "NETLIST"
X1 in out vdd 0 top
.end
