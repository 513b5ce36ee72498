# CTLE fault and the sampler deck

The planted CTLE fault (`tests/faults/ctle_degeneration_cap_multiplier.patch`, the degeneration capacitor at 45 pF instead of 1.73 pF) is aimed at `model_margin_ss`. In the clean-clone CI run of commit 070d4e5 it was not caught: the `model` bench ended with an error at ss_1v14_105c, so the row had no value, and sign-off counts no value as no catch. The fault was caught in the run of commit 6b2ec95, when the sampler deck still took one decision a transient.

## Cause

The sampler deck steps its test current into the CTLE outputs 770 ps after a clock and reads the pins 5 ps before the next one, and it scales the levels it asks for by the CTLE's transimpedance at the operating point. With the faulted capacitor the outputs settle over tens of nanoseconds instead of within a cycle. In `signoff sim signoff/kudra.toml model --corner ss_1v14_105c` on a faulted copy of commit 070d4e5, the sampler deck stopped: the searches at codes 31 and -31 never reached a deciding input within 10 mV past their span (the pins reached 0.25 V where 0.34 V was asked), and the search at code 0 then had its span placed from those ends. The deck stops there by design, so the model gets no trim step and no untrimmed threshold.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | A second 3 ns run measures the transimpedance over the 225 ps between a step and a read, and the searches scale by it (503 ohm against 550 ohm at the operating point at ss) | in `signoff sim signoff/kudra.toml sampler --corner ss_1v14_105c` the faulted deck still stopped at all 10 samples, and the healthy deck stopped at 3 of 10 samples, because the larger currents pushed the pins of code -31 past 0.34 V, where the comparator keeps reading 1. Not kept. |

The fault stays in, listed as a miss in `signoff/pending` (`kudra:faults:ctle_degeneration_cap_multiplier`). A deck that takes its trim step from the codes next to the calibrated one, and its reach from a separate search, would give the model its figures under this fault.
