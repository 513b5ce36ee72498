# Front-end noise: a missing output node reads as ground

`bench/frontend_noise.sp` takes the noise between the CTLE outputs with `noise v(outp,outn) vsrc_p dec 40 1e4 20e9`. On a small RC circuit with no node `outn`, ngspice 45 printed the noise of `outp` against ground (0.0642 mV for 1 pF, which is kT/C) with no error and no warning. A noise output whose only node is missing gives 0 V, also without an error, while a missing input source stops ngspice with an internal error.

In the bench both nodes are on the CTLE's instance line, so the figure is right as the deck stands. A misspelt node in the noise line would pass unnoticed, though, and would understate the noise. `test_noise_fails_without_the_negative_output` in `model/tests/test_frontend_decks.py` checks for this and stays in as a listed miss (xfail).

The fix, not applied yet, is a check in the deck that both nodes exist before the noise run, for example an operating point that reads `v(outp)` and `v(outn)`. Reading a node that does not exist prints an `Error:` line, which voids the run. It adds an analysis to a deck that runs inside the model and lane benches, so it needs those benches rerun at every corner.
