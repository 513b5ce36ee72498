# Bench tests aborted in a fresh clone

In a fresh clone, `test_aperture_finds_each_sampler_delay[40-80]` failed every time with ngspice exit code -6 (abort) and no error message, while the same test passed in the working tree and the same deck passed when run on its own with ngspice. The test harness copied the kit's `.spiceinit`, which leaves ngspice on its default OpenMP threads. The `set num_threads=1` in the deck's `.control` block comes after the circuit is set up, so it did not take. Under valgrind the run showed reads and writes of memory that an OpenMP region had freed, between one `tran` and the next after `alter`, and whether that crashed depended on the memory layout.

The harness now writes `set num_threads=1` into the `.spiceinit` it uses, as signoff does for every bench run. The abort is gone in the fresh clone. valgrind still reports three reads of freed memory inside ngspice in that stand-in run (no writes), between two transients, which we could not trace without symbols. The figures come out the same with and without valgrind.
