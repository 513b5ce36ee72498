# Lane with mismatch: trims found in the deck

The lane bench carries no mismatch, so the logic's start-up on the model gives zero trims at every corner and the trim DAC never carried data on transistors. `make lane-mismatch` (`bench/lane_mismatch.tcl`) runs the lane at tt_1v20_27c with two fixed mismatch samples of the kit (`.option seed=1` and `.option seed=2` with the `_mismatch` model sections, written the way sign-off writes a mismatch header). A draw need not repeat from one deck to another, so each sample finds its trims and runs the PRBS in one ngspice run.

## How the trims are found

With `CAL` asserted through its `control_bit` driver, the deck bisects all four trims at once over -63 to 63, seven short transients of the whole lane (6.2 ns each), with the trim sources changed by `alter` between them. A comparator reads zero at a code when most of its decisions read zero, and the trim is the lowest code that reads zero, as in the logic's rule. Only decisions taken before the far end's first bit reaches the source (3.95 ns) count, so at the codes of this run the half-0 comparators give three decisions and the half-1 comparators two. Each decision is read from the comparator's latch at the next rise of its own sampling clock. A read whose outputs stand less than half the supply apart, fewer than two decisions, or a bisection whose read never changes stops the run with an error. The deck then releases `CAL`, applies the trims and runs the 254 UI PRBS7 lane. `kudra.lane_report` replays the bisection from the printed reads and refuses a trim that is not the lowest code read as zero.

## Operating point with CAL released

In the first run, sample 2 found its trims (3, 1, 3, 1) and then stopped: the operating point of the PRBS transient failed in dynamic and true gmin stepping, in source stepping and in the transient operating point ("Transient op failed, timestep too small"). Sample 1 ran to its end in the same run. The operating point of sample 2 with `CAL` released converged with all trims at 0, and with the found trims and `CAL` asserted (the bisection's last step). It failed as well when started right after a converged operating point with `CAL` asserted. A DC sweep of the `CAL` driver's input from 1.2 V to 0 V on the same deck reached `CAL` released with no difficulty, and the CTLE outputs there stood 8.6 mV apart, as at the other operating points. So a solution exists next to the one with `CAL` asserted, and only the Newton start fails.

Two aids were tried on that deck. A transient operating point with 10 ps steps over 20 ns converged, but its end state was not a DC point (both CTLE outputs near 1.198 V, where the DC sweep gives 0.851 and 0.842 V), so it was not used. `option rshunt=1e12`, a 1 Tohm resistor from every node to ground, let dynamic gmin stepping converge to the same DC point as the sweep. The mismatch deck now sets it before its first analysis, so the bisection and the PRBS run see one circuit. Each shunt carries at most 1.3 pA, far below every current the lane measures. The second run gave the same trims in both samples as the first, and sample 2 then ran to its end. The lane bench itself does not carry the shunt.

## Control bits from standard cells

The same change drives every control bit of the lane deck (both interpolators' `POL` and `WT`, the four trims and `CAL`) through `control_bit`, a kit `sg13g2_buf_1` with its estimated route, from the logic's supply. The DC or PWL source that stood for the logic's register now feeds the driver's input. The edge code step keeps its times at the register, and each change reaches the slice after the driver's own delay.

The lane bench with the drivers was run once at tt (`KUDRA_SPICE_JOBS=2 signoff sim signoff/kudra.toml lane --corner tt_1v20_27c -j 2`, commit b8cbbd7, schematic with the extracted sampler pair) and compared with the last clean-clone CI run.

| Figure at tt_1v20_27c | Clean-clone CI run | With the drivers |
|---|---|---|
| PRBS7 errors over bits compared | 0 over 170 | 0 over 170 |
| Eye height at the sampler input (mV) | 176.9 | 176.86 |
| Energy (pJ/bit) | 4.22 | 4.215 |
| Model eye height against the transistor eye (%) | 1.4 | 1.42 |
| Model eye width against the transistor eye (%) | 0.24 | 0.28 |
| Edge votes below / above the lock (early/late) | 11/0, 0/20 | 11/0, 0/20 |
| Data sampling clock against the model's instant (ps) | 0.1 | 0.3 |

Two figures moved by more than 10 %, both far inside their limits. The width agreement went from 0.24 to 0.28 % (limit 20 %) and the sampling clock's distance from the model's instant from 0.1 to 0.3 ps (limit 7.8 ps). The cause of these two small moves was not looked into further.

## Run on the pair with its trim-line buffers

After each trim magnitude bit got a kit buffer inside the pair (`doc/notes/sampler-trim-line-drive.md`), `make lane-mismatch` ran again on commit a767b6b. The trims moved by up to two codes, and both samples still carried PRBS7 with no error.

| Sample | Trims before the buffers | Trims with the buffers | Errors over bits |
|---|---|---|---|
| seed 1 | 2, 2, 2, 2 | 0, 2, 1, 2 | 0 over 170 |
| seed 2 | 3, 1, 3, 1 | 3, 0, 2, 2 | 0 over 170 |

A buffer adds its own input pair to each bit line's driver and changes the order of the devices in the netlist, so each mismatch sample draws a different set of offsets than before, and the trims are not expected to repeat.
