# LOAD came late at the slow corner

The first div5 made LOAD with a NAND of q0 and q1_b followed by an inverter sized for the four demux5 loads. At ss_1v14_105c the falling edge of LOAD took the path clock buffer, slave, QB inverter, NAND pull-up and the large inverter, and LOAD stayed high until about 0.6 ns after the load edge (bench/demux.sp, schematic, LOAD width 1.21 ns where 1.0 ns is expected). The output flip-flops of demux5 need LOAD low a setup time before the next CLK edge, so less than 0.3 ns of margin was left. The bench's own check, which sampled LOAD at mid-cycle, also saw two loads in a row.

We now register LOAD. A fourth flip-flop takes NOR(q0, q2), which is high only in state 000, so its output is high exactly in state 100 as before. LOAD is driven from its QB by one inverter, and both edges of LOAD have the same short path. The same bench at ss_1v14_105c then gave a LOAD width of 0.96 ns and no word errors. The testbench now samples LOAD 0.15 ns before each CLK edge, which is where the flip-flops look at it.
