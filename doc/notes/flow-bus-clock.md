# Register bus timed from the clk_core port

The register bus had its budgets counted from the mean arrival of the core clock at the internal registers, while the host that drives the bus is clocked from the `clk_core` port (design review, row E9). The port leaves the divider register through one output buffer, and the core registers sit behind the root delay cell and a tree of eight levels, so the port's edge comes about 1.5 ns before theirs at the slow corner. Counting the host's hold budget of zero from the internal registers gave the bus inputs those 1.5 ns for free.

The SDC now puts a generated clock `clk_core_port` on the port (CLK200 divided by two, like `clk_core`) once the tree is built, and the bus inputs and outputs take their 4 ns and 0 ns budgets against it. OpenSTA counts an input delay on a propagated generated clock from the clock's arrival at its own pin, so no reference pin is needed. On the routed design of an earlier run, the path from `reg_address[3]` started 0.82 ns after the CLK200 edge (the port's arrival), and the capture register's clock arrived at 2.07 ns. Its hold slack was then -0.83 ns at the slow corner, which the flow repairs with delay cells on the bus inputs.

Before the tree is built the port clock is left out, because the tree builder would take the port for a root of its own. The bus then counts from the core clock as before. The first flow run with the port clock met hold on the bus by 0.95 ns at the fast corner (group `clk_core_port` for the outputs, `clk_core` for the inputs, whose worst slack of 0.116 ns is on a core path).
