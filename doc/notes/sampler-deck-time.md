# Sampler deck run time

The sampler bench (`bench/sampler.sp`) runs one sample of the extracted `sampler_pair` as one transient of 1 GHz clock cycles. In the clean-clone CI run of commit b72a03b a mismatch sample took 124 to 197 CPU s on eight busy cores, against the 30 s that Kudra architecture (section Verification budget) allows and the 100 s that the design review (finding Q4) aims at. Without mismatch at tt with a 470 ps low time it took 104 CPU s on a shared machine. Every figure below is from the extracted pair with the schematic front end.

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

## Step cap

The old deck's 10 ps cap costs about 1 s a cycle. With the same searches at tt and 470 ps, a 20 ps cap moved the thresholds near code 0 by under 5 uV, the hysteresis by 2 uV and the mean steps by 0.03 mV, and the 25 ps cap with the shorter searches moved the residuals by 7 uV, the mean steps by 0.08 mV and the reaches by 5 mV, within the brackets of those searches. At 40 ps the clock edges moved so much that the main run found the low time 2.3 ps away from the one the short run trimmed with a 10 ps cap, and the deck stopped, as it should. The short run now uses the same cap as the main run.

## Why a decision from the operating point was not kept

The old deck took each decision as a 1.2 ns transient from its own operating point. That first decision is not the one the product takes. In a copy of the old deck with the pair clocked through pi's drivers at about 500 ps of low time (tt, no mismatch), the data threshold at code 1 was 4.38 mV for the first decision after the operating point, and 7.43 mV for the third and later decisions at the same steady input. The clocked deck at 470 ps finds a mean trim step of 6.00 mV (data) and 6.14 mV (edge) at tt without mismatch, against 3.86 and 3.91 mV from the old deck, and its decisions all come after many cycles. The operating point also left the latches wherever gmin stepping ended, which moved thresholds by up to 2.3 mV. Both effects are gone now, because every decision follows one of a stated sign after many cycles of steady clocking.

## Output

Each threshold is printed as `sampler comparator SLOT code CODE prior SIGN threshold_mv X`. The deck ends with `shell tclsh $ROOT/bench/cpu_time.tcl`, which writes the ngspice process's CPU seconds from `/proc` into `cpu_seconds.txt` in the run folder, because on this ngspice `rusage cputime` prints nothing and `rusage totalcputime` prints the wall time.
