# ngspice crash in the aperture deck's stand-in test

In the clean-clone CI run of the eye scan and the flow, `test_aperture_finds_each_sampler_delay[80-40]` (`model/tests/test_bench_decks.py`) failed: ngspice ended with signal 11 after its last transient, once every figure had been measured. The same test passes with the machine's own HOME and fails every time with an empty HOME (five runs each way, `HOME=$(mktemp -d) pytest -k aperture_finds`). The deck run by hand in the test's folder passed under every HOME we tried, and with an emptied environment.

The test's own comments already record that this ngspice reads freed memory in some runs and that paths changed whether it aborted. An environment of another size moves the heap, which fits a read of freed memory. The aperture deck ends every step with `destroy all`. With those lines commented out the test passed twice with an empty HOME. That is no fix yet, since `let` vectors made after a transient then live in that transient's plot and the deck's bookkeeping (the `failed` flag among them) would need to move to the `const` plot first.

This is open. The deck runs inside the `lane` and `model` benches too, where a crash fails the bench, and it has not crashed there in any sign-off run so far.
