# Bench tests: ngspice aborts with a chained stand-in trim

When the sampler stand-in grew to seven trim bits, its first version formed the code in one B-source and the threshold in a second B-source that read the first. With it, the aperture and sampler stand-in tests aborted about once in ten runs with exit code -6 and glibc's "corrupted size vs. prev_size" or "munmap_chunk(): invalid pointer", always between two transients after `alter`. The same decks never failed when run on their own, and the 6-bit stand-in passed 32 runs in a row. This is the freed-memory read inside ngspice that the note on aborted bench tests in a fresh clone describes, and the extra source only moved the memory layout.

The stand-in now computes the threshold in a single B-source, as the 6-bit one did, and the aperture and sampler tests passed 18 runs in a row. A test that aborts this way still fails, because the harness checks the exit code, so the flake can cost a rerun but never a pass.
