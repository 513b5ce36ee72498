# ngspice crash in the aperture deck's stand-in test

In the clean-clone CI run of the eye scan and the flow, `test_aperture_finds_each_sampler_delay[80-40]` (`model/tests/test_bench_decks.py`) failed: ngspice ended with signal 11 after its last transient, once every figure had been measured. It failed with an empty HOME and passed with the machine's own, and the deck run alone in the test's folder passed.

## Cause

The stand-in sampler (`tests/cases/sampler/standin.spice`) made its sampling and output delays with ngspice's lossless line, `tline`. Under valgrind, a deck with nothing but a pulse source, one `tline` and a resistor reads freed memory in the second `tran` of a run, with or without `destroy all` between the runs and with or without an `alter`. The same deck with a resistor in place of the line reads nothing freed, and a single `tran`, or an `op` before one `tran`, is clean too. The aperture and sampler decks run dozens of transients, so every stand-in run read freed memory, and whether it crashed depended on what the heap held there. The size of the environment moves the heap, which is why HOME mattered. The deck's own `destroy all` lines were not the cause.

## Fix

The stand-in now takes both delays from a ramp that rises 1 V a nanosecond while its clock is high, with no line. The ramp's gate follows the clock linearly from 0.2 to 1.0 V. A sharp gate moved the sampling instant by up to 3 ps depending on where the 5 ps time steps fell, and the aperture tests then missed their 3 ps tolerance.

The aperture deck run on the new stand-in under valgrind showed no invalid read over its first 28 transients, where the old stand-in showed one in the second. The stand-ins of the retimer and demultiplexer benches still use `tline`, in decks that run one transient. Two operating points ahead of one transient, as the retimer deck now runs, read nothing freed either.
