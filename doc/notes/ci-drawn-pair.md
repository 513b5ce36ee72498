# CI with the drawn pair

Magic's extraction lists every finger as a device of its own, nearly 600 in the pair against about 130 in the schematic, most of them the 0.15 um trim units. The PSP model costs about the same per instance whatever its multiplier, so a mismatch sample took 6 to 7 minutes instead of about 60 s, and 60 samples in one CI run would not fit. `make extract` now merges parallel fingers into one device with `m` (`layout/merge_parallel.tcl`), keeping the sums of junction areas and perimeters and every capacitor, and both configurations sign off on that netlist. A sample takes about 60 s again.

The first clean-clone run with the drawn pair failed. Both configurations ran on all eight cores beside the tests, the load reached 17 to 20, and the model bench passed its 15 minutes at every corner, so none of its rows was measured. `.ci/run` now gives the drawn pair's configuration two cores and the rest to `signoff/kudra.toml`, runs the tests at low priority, and the model bench may take 25 minutes. The next clean-clone run passed in 2797 s, still over the 30 minutes aimed at (README, Run time).
