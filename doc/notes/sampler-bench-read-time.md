# Sampler bench: latches read before the edge comparator resolved

The first version of the mismatch bench moved both clocks 0.25 ns earlier to shorten each transient and read the latches 0.57 ns after the edge clock edge, the same margin as the 6-bit bench. At ss_1v14_105c the edge comparator's trim transfer then came out non-monotonic without mismatch: 6.06 mV at code 3 and 5.30 mV at code 4, with the data comparator at code 0 (hand sweep on the schematic). The data comparator, read 0.82 ns after its clock, showed nothing of the kind.

A comparator near its threshold at ss needs more than 0.57 ns, and until it resolves, its set-reset latch keeps the state of the operating point. Those decisions were read as the latch's initial state, which pulled the bisection. Reading 1.0 ns after the edge clock gave a smooth transfer (5.30 mV at code 3, 8.88 mV at code 4, and steps of 1.5 to 3.6 mV up to code 8).

The clocks now start 0.15 ns earlier still and the transients end at 1.2 ns, so the edge latch is read 0.85 ns after its clock edge. That gives the same thresholds as the 1.0 ns margin at codes 0 to 8 at ss. The mismatch run made before the change is not used anywhere.
