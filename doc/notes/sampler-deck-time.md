# Sampler deck run time

The sampler bench (`bench/sampler.sp`) runs one sample of the extracted `sampler_pair` as one transient of 1 GHz clock cycles. In the clean-clone CI run of commit b72a03b a mismatch sample took 124 to 197 CPU s on eight busy cores, against the 100 CPU s that Kudra architecture (section Verification budget) allows a sample, which is also the aim of the design review (finding Q4). Without mismatch at tt with a 470 ps low time it took 104 CPU s on a shared machine. Every figure below is from the extracted pair with the schematic front end. The attempts to reach 100 CPU s at commit bd44588 (below) each saved no CPU, moved a figure beyond its search's bracket or stopped a sample at ss, so the deck's searches stand as they were and the miss stays in `signoff/pending`.

## How the deck runs

The pair is clocked through two of pi's `sck_driver` stages, each behind a 50 ohm source and loaded with 10 fF of wire. A 3 ns transient trims each source's high time until the low time at the pair's pins is `precharge_ps`, and the main transient measures it again and stops when it is more than 2 ps off. It held it within 0.08 ps at tt and 0.87 ps at ss.

The main transient is stopped 745 ps after every clock of the comparator being measured, just before its precharge, with `stop when` and `resume`. At each stop the deck reads that decision from the latch, reads the pins' differential 5 ps before the clock, and steps the test current and the trim lines 770 ps after the clock, each with a 30 ps edge. A decision near a threshold can take more than 400 ps to reach the latch, so the read waits that long. The input then has 230 ps to settle, which is enough because every threshold is the differential read back at the pins, not the level asked for.

| Part | Cycles | What it does |
|---|---|---|
| Calibration | 14 | 7 codes for both comparators at once, zero input, one idle cycle and one deciding cycle a code |
| Each threshold | 13 to 17 | one cycle with a forcing input and new trims, then 6 decisions after a 0 and as many after a 1 (7 for the chosen code and code 0) |
| A forced sign | 0 to 2 | only when the search that the last decision serves is done |

Each threshold runs two searches at once. A decision after a 0 serves the first and a decision after a 1 the second, and each cycle measures for the search whose prior sign the last decision gave, so almost no cycle is spent on forcing. The threshold of a code is the worse of the two (the larger magnitude for the chosen code and code 0, the smaller reach for the ends), and their difference is printed as `hysteresis_data_mv` and `hysteresis_edge_mv`. A search that never reads both decisions, or a comparator that a forcing input 10 mV beyond the span cannot set, is an error and the deck prints no figure.

The spans near the chosen code c are in 4 mV units, about one trim step: -6 to +12 mV for c itself (0.14 mV a bracket), and -2 to +10 mV from the code before for c+1 and c+2, mirrored for c-1 and c-2 (0.19 mV). The reach is taken at codes 31 and -31, searched from just past zero to 0.33 V on the far side (further out when calibration chose a code beyond 28). Code 63 at ss lies near or past 0.6 V at the pins, beyond what the CTLE delivers, and a forcing input of -0.46 V left the comparator at code -31 reading 1 there, so half the range gives a lower bound of the reach that the bench can measure at every corner. A reach bracket is 1.4 mV and the mean step is known to 0.03 mV. Code 0 is searched within three mean steps of where c and the mean step put it.

## Runs

Each run is `signoff sim signoff/kudra.toml sampler --corner CORNER --samples 0`, one sample without mismatch, with two runs side by side. The CPU seconds are the user time of the whole command (about 2 s of it is not ngspice), except in the 20 ps row, which is ngspice alone on the composed deck, and in the rows of 10 samples, which are each sample's own ngspice time from its log. The machine was shared with four to five other simulations.

| Deck | Corner | Low time | Step cap | Cycles | CPU s | Result |
|---|---|---|---|---|---|---|
| commit 10ddcd2 | tt | 250 ps | 10 ps | about 250 | 257 | stops, pair does not reset |
| commit 10ddcd2 | tt | 470 ps | 10 ps | 246 | 246 | every figure |
| commit 10ddcd2, cap changed | tt | 470 ps | 20 ps | 245 | 139 | every figure |
| working tree before 2d63d82 | tt | 470 ps | 25 ps | 215 | 104 | every figure |
| commit 2d63d82 | tt | 250 ps | 25 ps | about 220 | 114 | stops, pair does not reset |
| commit 2d63d82 | ss | 250 ps | 25 ps | 15 | 17 | stops in calibration |
| commit c62d40e, 10 samples, `-j 2` | tt | 250 ps | 25 ps | about 220 | 122 to 173 each | every sample stops |
| commit f3c6fdf, 10 samples, `-j 2` | ff | 250 ps | 25 ps | 208 to 232 | 138 to 163 each | every figure |

The 470 ps runs use `--at precharge_ps=470`. The run before 2d63d82 differs from it only in trimming the clock in two short runs instead of one.

## Attempts at 100 CPU s

A sample's CPU time is the number of simulated cycles times the cost of one, and that cost is set by the transistor models. In a copy of the composed tt deck of commit bd44588 that ran on for 30 ns of steady clocking after its clock check, ngspice took 1922 time points (a mean step of 15.6 ps, so the 25 ps cap seldom binds) and 13.7 CPU s at a load of 3.8, and a profile put 51 % of the CPU in the PSP model's evaluation and another 15 % in the maths library under it. Reading the decisions with `meas` costs nothing measurable. In one run of 120 such cycles, each stopped with one step of the test current, cycles that read with four `meas` and cycles that read by interpolating between the two points around each time alternated, and they took 0.459 and 0.457 CPU s a cycle at a load of 3.0.

So only fewer cycles, or fewer time points a cycle, can bring a sample down. The calibration's idle cycles and the forcing cycle at each job's start can't go. In a copy of the composed ss deck without mismatch we stepped data trim bits 0 and 4 770 ps after a data clock. At the next clock, 230 ps later, the line at the pair's pin had reached 0.35 V and the bit inside the pair had not moved. The bit reached 1.15 V 900 ps after the step, so only the decision 1.23 ns after the step sees the new code.

Each attempt was run with `signoff sim signoff/kudra.toml sampler --corner CORNER --samples 0` on commit bd44588 with the change in its working tree, one run at a time, on the machine shared with two other workers. The 10 mismatch samples ran three at a time with `signoff sim signoff/kudra.toml sampler --corner ss_1v14_105c -j 3`. The CPU seconds are ngspice's own from `cpu_seconds.txt`, the wall seconds are the whole command's, and the load is `uptime`'s one-minute average at the start and at the end.

| Run | Corner | Cycles | CPU s | Wall s | Load | Kept |
|---|---|---|---|---|---|---|
| deck of bd44588 unchanged | tt | 231 | 131.1 | 135 | 3.7, 7.6 | reference |
| 35 ps step cap | tt | 227 | 136.8 | 141 | 7.3, 8.1 | no |
| 6 decisions a search at c, 5 at c-2 to c+2, reach in two phases | tt | 201 | 102.3 | 106 | 7.6, 6.6 | no |
| 6 decisions a search at c, 5 at c-2 to c+2 | tt | 213 | 127.0 | 131 | 4.9, 4.2 | no |
| as above, decisions read by interpolation without `meas` | tt | 213 | 120.6 | 124 | 3.6, 4.0 | no |
| 6 and 5 decisions a search | ss | 210 | 108.3 | 112 | 2.1, 3.0 | no |
| 6 and 5 decisions a search | ff | 211 | 129.4 | 134 | 2.8, 3.0 | no |
| 6 and 5 decisions a search, 10 samples, `-j 3` | ss | 207 to 231 | 88.3 to 127.7 each | 424 | 2.9, 3.8 | no |
| deck of bd44588 unchanged, again | tt | 231 | 124.8 | 128 | 3.2, 3.9 | reference |
| KLU in place of Sparse (`.options klu`) | tt | 231 | 120.0 | 124 | 2.9, 3.2 | no |
| KLU, 10 samples, `-j 3` | ss | 227 to 251 | 125.5 to 180.4 each | 568 | 3.9, 5.0 | no |

The 35 ps cap saved no CPU and moved every reach threshold by 1.9 to 4.0 mV, so `trim_up_mv` and `trim_down_mv` rose by 2.43 mV against a bracket of 1.37 mV. The mean steps moved by 0.08 and 0.10 mV.

With fewer decisions near c, the bracket at c is 0.28 mV and at the codes next to it 0.38 mV. In the two-phase reach, five decisions of either sign first narrowed the span to about 11 mV, which was then widened by 5 mV on each side for the two searches of four decisions each (a bracket of 1.31 mV). At tt that cut the sample to 201 cycles, but the data comparator's threshold at code 31 after a 0 moved by 1.65 mV and the one at code -31 after a 1 by 1.64 mV, so the reach figures moved by more than their bracket. The thresholds there differ by 2 to 4.4 mV between the two prior signs, and they move with the order of the levels before each decision, not only with the bracket.

| Figure at tt (mV) | Unchanged | 6 and 5 decisions | Two-phase reach as well |
|---|---|---|---|
| `offset_mv` | 0.704 | 0.711 | 0.711 |
| `residual_data_mv` / `residual_edge_mv` | 0.673 / 0.704 | 0.711 / 0.626 | 0.711 / 0.626 |
| `hysteresis_data_mv` / `hysteresis_edge_mv` | -0.697 / -0.713 | -0.679 / -0.689 | -0.679 / -0.688 |
| `trim_up_mv` / `trim_down_mv` | 209.63 / 209.57 | 209.58 / 209.49 | 207.93 / 207.99 |
| `offset_data_mv` / `offset_edge_mv` | 0.673 / 0.704 | 0.711 / 0.626 | 0.711 / 0.626 |
| `lsb_data_mv` / `lsb_edge_mv` | 6.751 / 6.756 | 6.751 / 6.756 | 6.698 / 6.757 |
| `trim_step_max_mv` | 8.431 | 8.304 | 8.304 |
| trim codes | 0, 0 | 0, 0 | 0, 0 |

Fewer decisions near c alone kept every figure at tt, and without mismatch at ss and ff the mean steps were 7.77 / 7.82 mV and 6.44 / 6.41 mV, as in the README's run. The reach searches were untouched, and their thresholds came out within 5 uV of the old ones, because the forcing input at each job's start leaves no trace of the jobs before it. The 10 mismatch samples at ss were compared sample by sample with the same samples of the clean-clone CI run of commit 17a2152, whose deck is the one of bd44588, and there the thresholds near c moved by more than their brackets. Sample 7 run again with the unchanged deck, from its composed deck with ngspice alone, gave the CI run's figures to the last printed digit in 231 cycles and 111.9 CPU s (111.9 s wall, load 2.3 and 3.0), so the moves come from the shorter searches.

| Figure at ss, 10 samples | CI run of 17a2152 | 6 and 5 decisions | Largest move of one sample |
|---|---|---|---|
| `offset_mv`, worst | 7.10 | 7.15 | 0.38 (sample 3, 4.77 to 4.40) |
| `trim_up_mv` / `trim_down_mv`, least | 225.5 / 214.8 | 225.4 / 214.6 | 0.14 / 0.58 |
| `trim_step_max_mv`, worst | 9.69 | 9.20 | 0.97 (sample 7) |
| `hysteresis_mv`, largest | 0.69 | 0.92 | 0.80 (sample 7, data comparator, 0.67 to -0.13) |
| `lsb_data_mv` | 7.21 to 7.87 | 7.21 to 7.87 | 0 |

Every limit row still held, but a step that moves by 0.97 mV and a hysteresis that changes sign are lost accuracy, so the shorter searches were not kept. Reading the decisions by interpolation gave the same figures to 0.4 uV and is not kept either, because the run of 120 cycles above showed that `meas` costs no measurable CPU.

The linear solver can be changed without touching any search's levels. With KLU in place of Sparse, the 30 ns stretch of steady clocking took 19.5 CPU s against 21.6 (three runs of each, alternated, at a load near 3), with the same 2127 time points. The whole deck at tt gave every threshold within 0.1 uV of Sparse's in 120.0 CPU s, against 124.8 for the unchanged deck run just after it. At ss the round-off was enough to change a decision at the reach, though. In sample 1, where both solvers left 21 decisions still undecided when read, the edge comparator at code 31 did not decide 0 with the input 10 mV below its span three times in a row, so the sample stopped, while Sparse had found 256.4 mV there. The other nine samples gave the CI run's figures within 0.07 mV. So the solver stays Sparse.

These runs also show how far a threshold depends on the path of its search, through the state that the comparator carries from one decision to the next. Near c at ss it is up to about 1 mV, several times the brackets there, and at codes 31 and -31 at tt it is up to 1.65 mV. A search whose levels change therefore moves these figures by more than 0.3 mV even with a finer bracket, while a job whose levels stay the same gives the same thresholds, whatever ran before it.

## Step cap

The old deck's 10 ps cap costs about 1 s a cycle. With the same searches at tt and 470 ps, a 20 ps cap moved the thresholds near code 0 by under 5 uV, the hysteresis by 2 uV and the mean steps by 0.03 mV, and the 25 ps cap with the shorter searches moved the residuals by 7 uV, the mean steps by 0.08 mV and the reaches by 5 mV, within the brackets of those searches. At 40 ps the clock edges moved so much that the main run found the low time 2.3 ps away from the one the short run trimmed with a 10 ps cap, and the deck stopped, as it should. The short run now uses the same cap as the main run.

## Why a decision from the operating point was not kept

The old deck took each decision as a 1.2 ns transient from its own operating point. That first decision is not the one the product takes. In a copy of the old deck with the pair clocked through pi's drivers at about 500 ps of low time (tt, no mismatch), the data threshold at code 1 was 4.38 mV for the first decision after the operating point, and 7.43 mV for the third and later decisions at the same steady input. The clocked deck at 470 ps finds a mean trim step of 6.00 mV (data) and 6.14 mV (edge) at tt without mismatch, against 3.86 and 3.91 mV from the old deck, and its decisions all come after many cycles. The operating point also left the latches wherever gmin stepping ended, which moved thresholds by up to 2.3 mV. Both effects are gone now, because every decision follows one of a stated sign after many cycles of steady clocking.

## Output

Each threshold is printed as `sampler comparator SLOT code CODE prior SIGN threshold_mv X`. The deck ends with `shell tclsh $ROOT/bench/cpu_time.tcl`, which writes the ngspice process's CPU seconds from `/proc` into `cpu_seconds.txt` in the run folder, because on this ngspice `rusage cputime` prints nothing and `rusage totalcputime` prints the wall time.
