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
| continuous sweep, `pi` bench | tt_1v20_27c | bd44588 | 912 | 913 | 400 CPU s |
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

The eight cores were shared with other work throughout, at a load average of 6 to 8, and that costs us more than the deck's own size. Side by side on a 24 ns piece of the sweep at tt, the deck with every control bit buffered took 71.3 CPU s and the deck with the still bits held 55.4 s, 22 % less. The same deck cost about 1.2 CPU s a simulated nanosecond in the timings of commit a767b6b, when the whole 376 ns sweep took 471 s, and about 2.2 s now. On the machine as it was then, 22 % off those 471 s would be about 370 s, within the allowance, but that estimate was not measured. As measured here, the sweep misses its 400 CPU s by a factor of 1.8 to 2.6 (2.3 at tt on commit bd44588), the 238 ns form of commit 2f8de88 still took 578 CPU s at tt and lost the figures at ss (below), the crossing runs miss their 150 CPU s at tt and ss by up to 18 %, and the lane deck takes 3.21 CPU s a simulated bit against 1.5. These misses stay in `signoff/pending` (`bench_time_allowances`).

## What was tried and not kept

The sweep costs about the same CPU time for each simulated nanosecond, at about 75 time points a nanosecond through the wait and the steps alike, so we tried to cut simulated time first. Each attempt was held against the sweep of `signoff sim signoff/kudra.toml pi --corner tt_1v20_27c` on commit bd44588, whose figures matched those of commits c145595 and 17a2152 to the last digit. The accuracy to keep was every code's delay in `pi_delays.txt` within 1 ps, `inl_deg` within 0.3 degree, the mean skews within 1 ps, the sampler clock low time and the DSCK to DLCK lag within 2 ps, and every `pi` row still met. All figures are from the schematic netlists with the extracted sampler pair.

**Three periods a code, read from the last.** In the 376 ns sweep at tt, the second rise after a code change is up to 12 ps from the fourth, and the third lies within 0.45 ps of the mean of the third and fourth. The sweep deck of commit bd44588 with three periods a code and only the last one read (307 ns) was run with `ngspice -b` in a copy of its run folder at tt. Every code's delay stayed within 0.68 ps. Its report failed at first, because the last window ended with the run and the DSCKB low phase that began in it had no rise after it, so the deck was made to run on for one period past the last step.

**VBN held through the clocks' start, and a 30 ns wait.** Probes in the same run gave VBN at 638.4 mV at the operating point, 627.0 mV 2 ns after the clocks start, and then 633.0, 635.9, 637.1, 637.7 and 637.9 mV at 20, 40, 60, 80 and 100 ns, a time constant of 23 ns towards about 638.1 mV. The clocked level is thus within 0.3 mV of the operating point, and the delay moves about 0.53 ps for each mV of VBN. Holding VBN at its operating point on a 10 nF capacitor through a switch while the clocks start, and letting it go at 10 ns, leaves about 0.15 mV by 30 ns. Commit 2f8de88 has this and the three periods, 238 ns in all, and was run as `signoff sim signoff/kudra.toml pi --corner C`. At tt it kept every figure: no code moved by more than 0.69 ps, and the sweep took 578 CPU s. At ss it did not. Codes 1, 17, 33 and 49, where the first unit tail returns to a branch that carried no current, moved by up to 4.0 ps, `inl_deg` rose by 0.70 degree and the worst half skew by 2.1 ps. At ss with -5 C codes moved by up to 7.3 ps and `inl_deg` rose by 1.1 degree. So three periods are not enough at the slow corner, as `doc/notes/pi-code-settling.md` found for two, and the commit was reverted.

**The 30 ns wait with four periods.** The held VBN and the 30 ns wait of commit 2f8de88, with four periods a code and the last two read as before (307 ns), were run with `ngspice -b` on the sweep deck that commit writes, at ss and at tt. At ss the sweep took 699 CPU s, every code's delay stayed within 0.79 ps of the 376 ns sweep, `inl_deg` moved by -0.01 degree, the worst data-to-edge skew by -0.59 ps and the lag by 0.27 ps. At tt it took 777 CPU s, with the test suite running beside it for seven of its thirteen minutes, every code's delay stayed within 0.37 ps, and `inl_deg` moved by 0.02 degree. This form was not kept only because its runs at ff and through `signoff sim` could not be made in the time we had, and it is the next cut to make. It leaves the sweep near 700 CPU s, still over the allowance.

**Bench clocks without breakpoints.** Each pulse source puts four breakpoints in every period, eight among the four clocks, and after each one ngspice cuts its step to a tenth. A 30 ns piece of the 376 ns deck at tt, run with `ngspice -b`, took 61.0 CPU s and 2228 time points. With the four clocks written as B sources of the same trapezoid, which set no breakpoints, it took 47.8 CPU s and 1572 points, 22 % less. But the CKI rises moved by up to 0.21 ps and the sampler clocks' delays by up to 1.36 ps, more than the 1 ps kept. It was not kept.

**A longer time-step limit.** The one-run deck at tt with a 40 ps limit instead of 20 ps took 465 CPU s against 471 s, since it rejected more steps, and moved `inl_deg` from 2.28 to 2.81 and the half skew by 0.54 ps. With a 10 ps limit it took 702 s and gave `inl_deg` 2.13, `skew_half_ps` 0.002 instead of 0.198 and per-code delays up to 1.2 ps apart from the 20 ps run. So the sweep's figures at tt still carry about 1 ps of time-step error on single codes and 0.2 ps on the mean half skew. Neither limit was kept.

| Run | Corner | Simulated (ns) | CPU (s) | Wall (s) | Load |
|---|---|---|---|---|---|
| 376 ns sweep, `signoff sim`, bd44588 | tt_1v20_27c | 376 | 911.5 | 913.3 | 2.0 to 8.0 |
| three periods a code, `ngspice -b` | tt_1v20_27c | 307 | 693.0 | 693.2 | 1.9 to 5.0 |
| three periods and VBN held, `signoff sim`, 2f8de88 | tt_1v20_27c | 238 | 578.3 | 578.5 | 2.9 to 6.9 |
| the same at -5 C, row `pi_shortest_pulse_cold_slow` | tt_1v20_27c | 238 | 676.7 | 677.7 | 2.9 to 6.9 |
| three periods and VBN held, `signoff sim`, 2f8de88 | ss_1v14_105c | 238 | 560.9 | 561.2 | 1.5 to 5.4 |
| the same at -5 C, row `pi_shortest_pulse_cold_slow` | ss_1v14_105c | 238 | 569.9 | 570.1 | 1.5 to 5.4 |
| four periods, VBN held, 30 ns wait, `ngspice -b` | ss_1v14_105c | 307 | 699.1 | 699.3 | 1.3 to 2.0 |
| four periods, VBN held, 30 ns wait, `ngspice -b` | tt_1v20_27c | 307 | 776.6 | 777.0 | 1.7 to 3.0 |
| 30 ns piece of the 376 ns deck, `ngspice -b` | tt_1v20_27c | 30 | 61.0 | 61.0 | 3.1 to 3.4 |
| the same piece with B-source clocks, `ngspice -b` | tt_1v20_27c | 30 | 47.9 | 47.9 | 3.1 |

The load is the one-minute load average of the eight cores, as `uptime` showed it at the start and the end of the run and in between. The test suite ran beside the sweep at ss for eight of its ten minutes. The 376 ns sweep at -5 C took 884.5 CPU s at tt on commit bd44588. The four-period columns are the runs with VBN held and a 30 ns wait. The `ngspice -b` runs have no `signoff` wrapper, so their figures come from `kudra.pi_report` on their waves, and the three-period run's last window was widened to two periods for the low time check that had failed.

| Figure | tt, 376 ns | tt, three periods | tt, 2f8de88 | ss, 376 ns | ss, 2f8de88 | ss -5 C, 376 ns | ss -5 C, 2f8de88 | tt, four periods held | ss, four periods held |
|---|---|---|---|---|---|---|---|---|---|
| largest change of a code's delay (ps) | | 0.68 | 0.69 | | 3.98 | | 7.33 | 0.37 | 0.79 |
| `inl_deg` | 2.274 | 2.328 | 2.353 | 4.900 | 5.596 | 6.811 | 7.930 | 2.293 | 4.888 |
| `dnl_deg` | 2.032 | 2.096 | 2.126 | 4.760 | 5.844 | 8.100 | 9.802 | 2.053 | 4.760 |
| `skew_data_edge_ps` | -0.000 | -0.007 | -0.004 | -0.031 | -0.085 | -0.023 | -0.018 | -0.002 | -0.026 |
| `skew_data_edge_max_ps` | 1.648 | 1.642 | 1.657 | 5.94 | 7.87 | 11.95 | 15.67 | 1.648 | 5.35 |
| `skew_half_ps` | 0.201 | 0.232 | 0.219 | 0.969 | 1.132 | 2.053 | 2.156 | 0.212 | 0.956 |
| `skew_half_max_ps` | 1.293 | 1.705 | 1.714 | 7.45 | 9.55 | 13.66 | 18.55 | 1.295 | 7.36 |
| `wrap_error_ps` | 2.042 | 2.137 | 2.292 | 5.12 | 5.79 | 6.50 | 8.77 | 2.176 | 5.22 |
| `delay_code0_ps` | 634.235 | 634.237 | 633.988 | 741.80 | 741.68 | 720.28 | 720.15 | 634.021 | 741.68 |
| shortest logic clock pulse, sweep (ps) | 495.68 | 495.88 | 495.87 | 403.53 | 402.39 | 363.54 | 363.87 | 495.68 | 403.80 |
| shortest sampler clock low time, sweep (ps) | 473.69 | 473.83 | 473.83 | 324.96 | 323.60 | 273.05 | 273.15 | 473.69 | 325.01 |
| longest DSCK to DLCK lag, sweep (ps) | 80.30 | 80.29 | 80.29 | 139.87 | 139.95 | 147.08 | 147.04 | 80.30 | 140.14 |
| `min_pulse_ps`, with the crossing runs | 495.46 | | 495.37 | 403.53 | 402.39 | 363.54 | 363.87 | | |
| `current_ma` | 2.9824 | | 2.9814 | 2.5114 | 2.5102 | 2.4920 | 2.4906 | 2.9825 | 2.5115 |

The ss columns of the 376 ns sweep are from the clean-clone CI run of commit 17a2152, whose sweep is the deck of commit bd44588. The supply current of commit 2f8de88 is averaged over 207 ns of steps instead of 276 ns. Its crossing runs are the same decks as before, started from the VBN that its sweep reached, and in all three runs they gave figures within 0.8 ps of the earlier ones.

## What would cut more

Both changes are to decks that other benches also run, and both were measured but not made.

- The model and lane benches read only `aperture_ps` and `aperture_edge_ps` from the aperture deck. Of its 157 s at tt, the thresholds of a change took 32 s and the clock-to-output runs 31 s. An option that ends the deck after the aperture would save about 63 s at each corner of both benches.
- They read only the untrimmed thresholds and the mean trim step from the sampler deck, which need the calibration, the two ends of the range and the threshold at code 0 (55 of its 119 transient runs at tt). The thresholds near the calibrated code, for the largest step, take 64 runs, about 50 s at tt.

The chunked sweep that came before, and how its figures compare with the continuous sweep's, are in `doc/notes/pi-continuous-sweep.md`.
