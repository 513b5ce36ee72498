# Core clock root after the divider

The core clock is made by the gearbox register `clk_core`, which also drives the `clk_core` port and the gearbox's own select logic. A generated clock on that register's output crashes the tree builder, so the flow adds a cell after the register that drives only the clock pins of the core registers, and the SDC puts `clk_core` on that cell's output. This took three attempts.

1. `insert_buffer -buffer_name clk_core_root` named the cell `clk_core_root1`, and the SDC found no `clk_core_root/X`. The hook now renames the instance after the insertion.
2. With `set_dont_touch` on the new buffer, `buffer_ports` in global placement could not buffer the `clk_core` output, whose net also feeds the buffer, and stopped with RSZ-3006. The hook no longer sets dont_touch. Nothing in the flow removes a cell on a clock net.
3. With an `sg13g2_buf_1` as the root, clock tree synthesis reported CTS-0105 ("already has clock buffer clk_core_root") and skipped the core clock, which left 871 register clock pins on one net. With `sg13g2_dlygate4sd1_1` or an AND gate as the root, the same step built the tree (233 buffers in a trial on the placed design).

The hook now inserts `sg13g2_dlygate4sd3_1`, the slowest of the delay cells. Its delay holds the core clock back behind CLK200, which the logic behind the gearbox's words needs (see flow-word-setup.md).
