# Hold on the gearbox words at the fast corner

After the clock tree was built, hold repair at the fast corner started from -2.21 ns, with 323 ns of total negative slack, on paths from the gearbox's `data_word` and `edge_word` registers (CLK200) to core registers such as `cdr.detector.last_edge`. The core clock reaches its registers through the divider, the root delay cell and its own tree, about 1.2 ns after CLK200 reaches the gearbox at the fast corner. The timer checked a word launched on the CLK200 edge where the core registers capture, and repairing that would have put about 2 ns of delay cells on some 200 paths that also carry the slowest setup paths of the design.

The gearbox never changes its words on that edge. It loads them only when `clk_core` is high before a CLK200 edge, which is the edge where `clk_core` falls, so the next change after a core capture edge comes a CLK200 period later. The SDC now says so with `set_multicycle_path -hold 1 -start` from those registers to `clk_core`. On a three-register test netlist (divider, word register, core register) this moved the hold check by exactly 5 ns and left the 5 ns setup check from the falling-edge word to the next core edge as it was. Setup on these paths is still timed in full.
