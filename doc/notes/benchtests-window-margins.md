# Timing windows in the aperture and retimer benches

Two benches read a node inside a fixed window and assume that the circuit is slow enough to stay out of its edge. Both hold with wide margin on the real cells, and both fail loudly rather than pass when the assumption breaks, but a much faster cell or stand-in will trip them.

`bench/sampler_aperture.sp` ends every transient at 2.6 ns and reads D at the last point as the decision of the second DCK edge. The third DCK edge crosses 0.6 V at about 2.556 ns at tt_1v20_27c, so a sampler whose aperture plus clock-to-output delay is under about 44 ps shows its third decision there. The input step is high by then, the bisection runs to the end of its span, and the deck quits with exit code 1. The real sampler is far slower: in `bench/retimer.sp` on the schematic at tt_1v20_27c, D0 changes about 395 ps after DCK with a 1 mV input. The stand-in sampler in `tests/cases/sampler/standin.spice` has a 60 ps output delay for this reason.

`bench/retimer.sp` looks for the last change of each node in a window from 0.97 ns before a DLCK edge to 30 ps after it. A node that changes within 30 ps after a DLCK edge is therefore counted as a setup violation of that same edge. A node that changes within about one 20 ps time step after the window opens can also make `meas ... cross=LAST` miss the crossing, which now voids the run (see the note on failures that read as passes). We met this with a stand-in whose D0 changed 40 ps after DCK. On the schematic the earliest node is d1a, which changes 153 ps after the DLCK edge at tt_1v20_27c and 108 ps after it at ff_1v26_m5c.
