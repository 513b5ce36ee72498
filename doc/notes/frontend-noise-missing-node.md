# Front-end noise: a missing output node reads as ground

`bench/frontend_noise.sp` takes the noise between the CTLE outputs with `noise v(outp,outn) vsrc_p dec 40 1e4 20e9`. On a small RC circuit with no node `outn`, ngspice 45 printed the noise of `outp` against ground (0.0642 mV for 1 pF, which is kT/C) with no error and no warning. A noise output whose only node is missing gives 0 V, also without an error, while a missing input source stops ngspice with an internal error.

The deck now reads both nodes at an operating point before the noise run and stops with an error when either is missing (`test_noise_fails_without_the_negative_output`). The check adds one operating point, and the figure of the deck at tt is unchanged (0.373 mV rms, the deck run on its own with the netlists of `make lane-mismatch` on commit a767b6b, before and after).
