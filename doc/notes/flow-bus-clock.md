# Register bus timed from the clk_core port

The register bus had its budgets counted from the mean arrival of the core clock at the internal registers, while the host that drives the bus is clocked from the `clk_core` port (design review, row E9). The port leaves the divider register through one output buffer, and the core registers sit behind the root delay cell and a tree of eight levels. On the routed design the port's edge comes 1.18 ns after CLK200 at the slow corner and the register file's clock 2.92 ns after it (0.46 ns and 1.22 ns at the fast corner). Counting the host's hold budget of zero from the internal registers gave the bus inputs that difference for free.

The SDC now puts a generated clock `clk_core_port` on the port (CLK200 divided by two, like `clk_core`) once the tree is built, and the bus inputs and outputs take their budgets against it: 4 ns of the period on either side and zero for hold. OpenSTA counts an input delay on a propagated generated clock from the clock's arrival at its own pin, so no reference pin is needed. Before the tree is built the port clock is left out, because the tree builder would take the port for a root of its own, and the bus then counts from the core clock as before.

Timed on the routed design of the first flow run with the port clock but repaired against the old budgets, the path from `reg_address[3]` missed hold by 0.83 ns at the slow corner. The flow now repairs it with delay cells on the bus inputs. It loads both corners in one session and gives the port clock the slow corner's latency at the fast one too, so it puts in more delay than needed. After the clock tree it saw the bus inputs miss hold by up to 2.47 ns and added delay cells (the routed netlist holds 367 hold cells, 366 of them `sg13g2_dlygate4sd3_1`, 3.8 % of the area) before it stopped 0.03 ns short of zero in its own view. In run 5 of the note on flow run time the bus inputs kept 1.17 ns of hold slack at the fast corner and 2.79 ns at the slow one, with 1.48 ns of setup slack left at the slow corner. The outputs had 0.98 ns of hold slack at the fast corner and 2.97 ns of setup slack at the slow one.
