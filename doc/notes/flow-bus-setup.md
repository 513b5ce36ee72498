# Register bus inputs miss setup at the slow corner

The last complete run of `flow/run.tcl` (clean start, 3138 s) ended with `setup_slack_slow_ns = -0.462`. The failing paths run from `reg_address` through the address decode and the read multiplexer into `registers.read_data`, and the SDC gives the register bus inputs 4 ns of the 10 ns core period from the mean arrival of the core clock. At the kit's slow Liberty (1.08 V, 125 C) with the 5 % derate, the 6 ns that are left are not enough for this logic after routing. Every other group met setup at the slow corner, and hold was met at both corners.

This is open. Either the bus budget comes down (3.5 ns would leave about 0.04 ns on the routed design, 3 ns about 0.54 ns, by moving the input delay alone) and the bus master is held to it, or the register file registers the address before decoding it, which is a change to the RTL. The flow repaired these paths against the 4 ns budget, so a smaller budget needs a complete run of its own before the figure counts.
