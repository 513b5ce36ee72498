# Bench run time against the verification budget

The interpolators are swept once per bench, as one continuous ngspice run of all 64 codes of both instances. The `lane` and `model` benches read only the settled delay of every code, so they run this sweep alone beside their aperture, sampler, front-end and `rx_term` decks. The `pi` bench runs the same sweep and then four short crossing runs for the logic clock pulses.

## The continuous sweep

The deck steps the data code from 0 to 64 (back to 0) with the edge code 16 ahead, through the product slew limiter, so a polarity flip takes a step of its own. That gives 69 steps of four 1 ns periods, after one 100 ns wait for the bias cell's filter, 376 ns in all. The report measures the last two periods of every step. A step whose window holds no clock edge, or a run that ends before its last step, is an error that names the first unmeasured code.

Every interpolator control bit changes somewhere in the sweep, so all 36 come from the logic's driver (`control_bit`). The 28 trim bits and `CAL` of the two sampler pairs stay still, so each is held through its route alone (`control_held` in `bench/control_bit.sp`: 130 ohm between two 30 fF halves) from a static level. That takes 29 `sg13g2_buf_1` (116 transistors) out of a deck of about 870. The lane deck does the same: its trims, `CAL`, data code and the edge-code bits that the bracket does not move are held, and the bits that step come from `control_bit`. The mismatch lane alters its trims and releases `CAL`, so those still come from `control_bit` there.

The deck saves only the clocks, VBN and the supply current, and it measures VBN at the end of the code before each quadrant crossing. A crossing run (only in the `pi` bench) starts from an operating point with VBN held at that level (`.ic`), holds the code before for 9 ns, then moves the weight and flips the polarity, 17 ns in all. The report reads it from the last period of the code before, because the run's own start-up still shortens the sampler clocks' low time by up to 70 ps in its first few periods at ss.

## Runs

Every run is `signoff sim signoff/kudra.toml BENCH --corner C` on the schematic netlists with the extracted sampler pair. CPU time is the user plus system time of every process a bench ran, which each Tcl bench now prints as `cpu_seconds` (read from `/proc/self/stat` after its children have ended). This ngspice (45) has no CPU time of its own: `rusage cputime` prints nothing and `rusage totalcputime` prints `Total elapsed time (seconds) = N`, the wall time of the run. The decks ended with the latter, which for one ngspice thread came within 1 % of the CPU time. They now end by running `bench/cpu_time.tcl`, which writes ngspice's own CPU seconds from `/proc` into `cpu_seconds.txt` beside the log.

| Run | Corner | Commit | CPU (s) | Wall (s) | Allowance |
|---|---|---|---|---|---|
| continuous sweep, `pi` bench | tt_1v20_27c | c145595 | 832 | 834 | 400 CPU s |
| continuous sweep, `pi` bench | tt_1v20_27c | fbf48d5 | 1025 | 1052 | 400 CPU s |
| continuous sweep, `pi` bench | ss_1v14_105c | 9c6b306 | 797 | 798 | 400 CPU s |
| continuous sweep, `pi` bench | ss_1v14_105c | fbf48d5 | 842 | 843 | 400 CPU s |
| continuous sweep, `pi` bench | ss_1v14_105c at -5 C | 9c6b306 | 782 | 783 | 400 CPU s |
| continuous sweep, `pi` bench | ss_1v14_105c at -5 C | fbf48d5 | 713 | 713 | 400 CPU s |
| continuous sweep, `lane` bench | tt_1v20_27c | 023f468 | | 780 | 400 CPU s |
| continuous sweep, `model` bench | ss_1v14_105c | fbf48d5 | | 988 | 400 CPU s |
| four crossing runs of 17 ns, one at a time | tt_1v20_27c | fbf48d5 | 177 | | 150 CPU s |
| four crossing runs of 17 ns, one at a time | ss_1v14_105c | fbf48d5 | 166 | | 150 CPU s |
| four crossing runs of 17 ns, one at a time | ss_1v14_105c at -5 C | fbf48d5 | 139 | | 150 CPU s |
| whole `pi` bench | tt_1v20_27c | fbf48d5 | 1204 | 1231 | |
| whole `pi` bench | ss_1v14_105c | fbf48d5 | 1010 | 1011 | |
| block simulations of the `lane` bench, three at once | tt_1v20_27c | 023f468 | | 781 | |
| lane deck, 254 simulated bits | tt_1v20_27c | 023f468 | 815 (3.21 a bit) | 815 | 1.5 CPU s a simulated bit |
| whole `lane` bench, three at once | tt_1v20_27c | 023f468 | 2231 | 1700 | |
| whole `model` bench, one at a time | ss_1v14_105c | fbf48d5 | 1777 | 1764 | |
| whole `model` bench under the CTLE fault, one at a time | ss_1v14_105c | fbf48d5 | 1685 | 1659 | |

The runs at c145595 and 9c6b306 had the first crossing runs, which were read from 4 ns on (`doc/notes/pi-continuous-sweep.md`). Their sweeps are the same deck as at fbf48d5 and gave the same figures to the last digit, so the spread between two runs of one sweep (797 and 842 s at ss, 832 and 1025 s at tt) is the machine's. The sweep inside the `lane` and `model` benches prints no CPU time of its own, so the table gives its ngspice wall time, which for one thread tracks its CPU time within 1 %.

The eight cores were shared with other work throughout, at a load average of 6 to 8, and that costs us more than the deck's own size. Side by side on a 24 ns piece of the sweep at tt, the deck with every control bit buffered took 71.3 CPU s and the deck with the still bits held 55.4 s, 22 % less. The same deck cost about 1.2 CPU s a simulated nanosecond in the timings of commit a767b6b, when the whole 376 ns sweep took 471 s, and about 2.2 s now. On the machine as it was then, 22 % off those 471 s would be about 370 s, within the allowance, but that estimate was not measured. As measured here, the sweep misses its 400 CPU s by a factor of 1.8 to 2.6, the crossing runs miss their 150 CPU s at tt and ss by up to 18 %, and the lane deck takes 3.21 CPU s a simulated bit against 1.5. These misses stay in `signoff/pending` (`bench_time_allowances`).

## What was tried and not kept

**Fewer periods a code.** In the waveforms of the chunked sweep at tt, the second clock rise after a code change is still 1.5 to 7 ps from the settled delay, and the third and fourth rises still differ by up to 0.8 ps. Three periods a code would measure the second and third rises, so every code would move. It was not run.

**A shorter wait.** In the first 100 ns at tt and at ss, every clock's delay still moves by 0.04 ps between 90 and 100 ns, with a time constant near 22 ns. A shorter wait would leave more of the start-up kick in the first codes. It was not run.

**A longer time-step limit.** The one-run deck at tt with a 40 ps limit instead of 20 ps took 465 CPU s against 471 s, since it rejected more steps, and moved `inl_deg` from 2.28 to 2.81 and the half skew by 0.54 ps. With a 10 ps limit it took 702 s and gave `inl_deg` 2.13, `skew_half_ps` 0.002 instead of 0.198 and per-code delays up to 1.2 ps apart from the 20 ps run. So the sweep's figures at tt still carry about 1 ps of time-step error on single codes and 0.2 ps on the mean half skew. Neither limit was kept.

## What would cut more

Both changes are to decks that other benches also run, and both were measured but not made.

- The model and lane benches read only `aperture_ps` and `aperture_edge_ps` from the aperture deck. Of its 157 s at tt, the thresholds of a change took 32 s and the clock-to-output runs 31 s. An option that ends the deck after the aperture would save about 63 s at each corner of both benches.
- They read only the untrimmed thresholds and the mean trim step from the sampler deck, which need the calibration, the two ends of the range and the threshold at code 0 (55 of its 119 transient runs at tt). The thresholds near the calibrated code, for the largest step, take 64 runs, about 50 s at tt.

The chunked sweep that came before, and how its figures compare with the continuous sweep's, are in `doc/notes/pi-continuous-sweep.md`.
