# Setup on the gearbox words at the slow corner

The gearbox loads `data_word` and `edge_word` on the CLK200 edge where `clk_core` falls, and the core registers capture on the next one, so everything behind the words has half a core period (5 ns). The slowest such paths run from `data_word` through the PRBS checker's reference XOR and its 20-bit count of wrong bits (`word_errors`) into the saturating error counter and, through the sequencer's LOCK condition, into the clear of `sequencer.cycles`. With the kit's slow Liberty (1.08 V, 125 C) and the 5 % derate they take about 6 ns of logic, against 5 ns less the setup time and the uncertainty.

Three things in the flow bear on it.

1. ABC is asked for 3 ns instead of the 5 ns period of CLK200, because it maps with the typical Liberty. Its effect alone was not measured.
2. A slower root cell for the core clock (`sg13g2_dlygate4sd3_1`). The core clock then reaches its registers about 2.3 ns after CLK200 reaches the gearbox at the slow corner, and that lateness is added to the words' half period. The hold side is covered by the multicycle exception in flow-word-hold.md. It cannot grow further, because the reset budget counts from the same core clock arrival (flow-reset-recovery.md).
3. Setup repair after the tree and after global routing. With both Liberty corners in one session, the core clock gets the fast corner's latency up to its divider against slow data, so the flow saw these paths 0.2 to 0.4 ns worse than one corner at a time does, and its repair ran for 20 minutes after global routing without reaching its target. The flow now stops setup repair at -0.3 ns in its own view.

After global routing, timed with the slow corner alone, setup was still -0.23 ns on `clk_core` and reset recovery -0.14 ns. After detailed routing, with extracted parasitics and the slow corner alone, the worst word path (into `prbs_checker.error_count[10]`) had 0.64 ns of slack and reset recovery 0.081 ns, with the core clock's mean arrival 2.64 ns against 0.40 ns for CLK200. The margin rests on the root delay cell, and a sturdier fix is in the RTL: a register on `word_errors` (or on the checker's XOR) would give the counters and the sequencer a whole core period. That change is for the RTL's owners, and the logic bench must then cover the extra word of latency in the LOCK condition.

## Fix

The RTL now takes the gearbox words into a core-clock register (`kudra_cdr_path`), so everything behind them has a whole core period at one word of extra latency. The logic bench passed all its cases with it. The flow's setup margin went back to a positive value.
