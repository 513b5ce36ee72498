# Register bus inputs miss setup at the slow corner

The last complete run of `flow/run.tcl` (clean start, 3138 s) ended with `setup_slack_slow_ns = -0.462`. The failing paths run from `reg_address` through the address decode and the read multiplexer into `registers.read_data`, and the SDC gives the register bus inputs 4 ns of the 10 ns core period from the mean arrival of the core clock. At the kit's slow Liberty (1.08 V, 125 C) with the 5 % derate, the 6 ns that are left are not enough for this logic after routing. Every other group met setup at the slow corner, and hold was met at both corners.

This is open. Either the bus budget comes down (3.5 ns would leave about 0.04 ns on the routed design, 3 ns about 0.54 ns, by moving the input delay alone) and the bus master is held to it, or the register file registers the address before decoding it, which is a change to the RTL. The flow repaired these paths against the 4 ns budget, so a smaller budget needs a complete run of its own before the figure counts.

## Fix

The bus budget stays at 4 ns. The setup repair in the flow had been told to stop at -0.3 ns in its own view, because of the gearbox words (flow-word-setup.md). Once the words had a core-clock register and a whole period, the margin went to +0.05 ns and the read paths were repaired by resizing: `setup_slack_slow_ns = 0.017` on the routed design (`KUDRA_FLOW_JOBS=4 tclsh flow/run.tcl`, 1348 s). The margin is now 0.2 ns, to leave the slow corner some room.

## Open again

With the reset synchroniser and the scan's aborts in the RTL and the margin at 0.2 ns, the routed design missed again: `setup_slack_slow_ns = -0.130` (`KUDRA_FLOW_JOBS=4 tclsh flow/run.tcl`, 3349 s on a loaded machine). The path now runs from `reg_address[6]` through the write decode into `registers.limit_reset[15]`, with a `nor4_1` that drives five loads at a 1.2 ns slew. Three runs have now ended at -0.462, +0.017 and -0.130 ns with the same 4 ns budget, so the bus timing depends on how the repair and the router happen to size this decode. The fix we intend is in the RTL: register the bus inputs on the core clock before decoding them, which gives the decode a whole period and makes a read return two cycles after its strobe. The testbench's bus tasks and the datasheet must follow.

That run also stopped in our own report reader, which did not accept the group `path delay` that the reset port's `set_max_delay` adds to the slack table. The reader now takes group names with spaces, with a test.

The register file now takes the bus into a core-clock register before decoding it, and the testbench's bus tasks wait one more cycle for the read data and the error flag. The logic bench passed all 57 cases with it (`tclsh tb/logic.tcl all`). A flow run on it was started at the end of this work and its figures are recorded in `signoff/pending` once it has finished.

## Closed

The last CI run (commit cf735cb, with the bus register in) still ended at -0.006 ns. That run had ABC at 3 ns, the denser floorplan and a repair after global routing that ran to its pass limit. With the floorplan and the repair settings of the note on flow run time, the RTL with sized registers and the bus timed from the `clk_core` port (note "Register bus timed from the clk_core port"), run 5 ended at `setup_slack_slow_ns = 0.500`. Its worst setup path at the slow corner runs from the calibration's step register through the trim arithmetic into the `trim_d0` output towards the AFE, and the bus inputs into their register kept 1.48 ns.
