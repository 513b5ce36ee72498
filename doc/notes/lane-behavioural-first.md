# Closing the lane on behavioural blocks first

Before any transistor cell was ready we ran the lane deck with behavioural stand-ins of every leaf (ideal R and C for `rx_term`, a B-source gain stage for `ctle`, a weighted-sum interpolator, XSPICE flip-flops for the samplers, retimer, `demux5` and `div5`). They had the leaf cells' ports and lived only in the run folder. The run proved the source, the channel, the compare and the timing, and each stand-in was then replaced by its transistor cell. Three faults turned up on the way.

## Bus nets in the control block

The first deck named its top-level nets as the ports do (`data[0]`, `pid_wt[15]`). Inside `.control`, ngspice reads `v(data[0])` as an index into a vector called `data`, prints nothing and carries on. The lane deck now uses `data_0`, `pid_wt_15` and so on for its own nets. The brackets stay on the subcircuit ports, where ngspice treats them as plain names.

## Bench clocks stopped with the data

The source module first generated clock edges only up to the last data bit. The deck runs 25 ns longer so the last words can leave the demultiplexers, and in that time `CLK200` stopped, so only 129 of the 150 PRBS bits were compared. The clocks now run to the end of the transient (`source_lines(stop=...)`), and every PRBS bit is compared.

## Edge phase set wrong in the deck

With the edge interpolator at 270 degrees instead of 90, the data compare still read 0 errors, while 14 of 64 checked edge bits disagreed with the steady data around them. That is the misaligned-edge case of the second plan review, caught by the edge check in `lane.errors`. The codes are now taken from the logic's own decode.
