# Unknown outputs in the reset test

## What failed

The first run of `tb/tb_jitter.sv` failed both reset checks of `kudra_cdr_top`. Two separate faults were behind it, one in the testbench and one in the simulator.

## Reset without a falling edge

The testbench declared `rst_n` with an initial value of 0. Icarus gives no event for a declaration's initial value, so the asynchronous reset of the core flops never fired. The gearbox flops were still reset by clk200 edges while `rst_n` was low, which left `clk_core` at 0 with no rising edge, so every flop on the core clock stayed unknown. The resets in the testbenches now start unknown and are driven to 0 at 1 ns, which is a falling edge. A chip's reset is level-sensitive, so this concerns the testbench only.

## $isunknown on a wide concatenation

With the reset fixed, `$isunknown` on the concatenation of all top outputs (125 bits) still returned 1 in Icarus 13, while `$isunknown` on every output alone returned 0. A concatenation of up to 64 bits of the same nets gave 0. The reset test therefore counts unknown outputs one port at a time. It now runs on `kudra_logic` in every run of `tb/tb_logic.sv`, and `tclsh tb/logic.tcl figures` prints the sum as `unknown_outputs`, which is 0 on the RTL.
