# Bench tests: an abort that followed the clone's path

After the kickback neutralization landed, `test_aperture_finds_each_sampler_delay[40-80]` aborted with exit code -6 on every run in one worktree and passed on every run in another copy of the same files at a longer path. The decks differed only in the absolute `.include` paths of the stand-ins, so this is the freed-memory read inside ngspice that the note on chained stand-in trims describes, with the path length moving the memory layout.

`run_deck` now copies the stand-ins and the cell netlists beside the deck and includes them by name (folder and file name, since several stand-ins are called `standin.spice`), so the deck no longer depends on where the clone lies. The whole file then passed twice in a row in the worktree that failed, and the aperture and sampler tests passed in the other copy. It is a workaround, not a fix of ngspice, and a test that aborts still fails.
