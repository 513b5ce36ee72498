# Bench tests: each deck's .control block on a small circuit

The tests of the bench decks' measurements used to run each deck whole, on stand-in cells beside the real `bias` and `rx_term` netlists, the kit's standard cells and the control-bit drivers. On one idle core `model/tests/test_bench_decks.py` took 634 s for its 47 tests, 7 to 32 s for most of them and 123 s for the retimer's setup test, and `make test` took 2720 s in the clean-clone CI run beside sign-off. The verification budget allows 300 s on one core.

The tests now take the deck's `.control` block as the deck holds it and run it on a circuit of their own (`model/tests/deck_runs.py`). That circuit has the sources and nodes that the block alters and reads, under the deck's names, and nothing else of the deck. The sampler and aperture searches drive the behavioural sampler pair in `tests/cases/sampler/standin.spice` behind two resistors. The retimer and demultiplexer measurements read PWL sources whose crossings are placed where the test wants them, including the inner nodes (`xrt.d0a`, `xdm0.ck_p`, `xhold.s3`), which ngspice accepts as top-level node names. The AC and noise decks run on passive circuits whose response is known in closed form. Only the CTLE test loads the kit's typical MOS models, for the two devices whose saturation voltages the deck probes, and that costs about 0.1 s. The decks themselves did not change, so their figures at every corner are the same as before.

## Why the measurement stays in the deck

Moving each measurement into a file of its own that the deck includes would also let a test run it. We checked how ngspice 45 treats that. A `.control` block in an included file runs, and when a deck holds several blocks they run in the order in which the deck reaches them. A relative `.include` path is looked up beside the including file, then in the working folder, then along `sourcepath`, and a file that is not found stops ngspice with "Could not find include file" and exit code 1.

Every bench run copies the deck into a run folder of its own, so a deck that includes `bench/...` finds it only through `sourcepath`. Sign-off's `.spiceinit` adds the project root there. `bench/crossed.tcl` and `bench/lane_mismatch.tcl` write their own `.spiceinit` without it and run the sampler, aperture, rx_term and front-end decks through `bench/blocks.tcl`, so those runs would stop. We therefore kept each deck's single `.control` block, and the tests read it from the deck.
