# Sampler deck run time

The sampler bench (`bench/sampler.sp`) runs one sample of the extracted `sampler_pair` as one transient of 1 GHz clock cycles. It took 245 to 257 CPU seconds a sample without mismatch at tt, against the 30 s that Kudra architecture (section Verification budget) allows and the 100 s that the design review (finding Q4) aims at. Every figure below is from the extracted pair with the schematic front end.

## How the deck runs

The pair is clocked through two of pi's `sck_driver` stages, each behind a 50 ohm source and loaded with 10 fF of wire. Two 3 ns transients trim each source's high time until the low time at the pair's pins is `precharge_ps`, and the main transient measures it again and stops when it is more than 2 ps off. At tt the main run held it within 0.07 ps.

The main transient is stopped 745 ps after every clock of the comparator being measured, just before its precharge, with `stop when` and `resume`. At each stop the deck reads that decision from the latch, reads the pins' differential 5 ps before the clock, and steps the test current and the trim lines 770 ps after the clock, each with a 30 ps edge. A decision near a threshold can take more than 400 ps to reach the latch, so the read waits that long. The input then has 230 ps to settle, which is enough because every threshold is the differential read back at the pins, not the level asked for.

| Part | Cycles | What it does |
|---|---|---|
| Calibration | 14 | 7 codes for both comparators at once, zero input, one idle cycle and one deciding cycle a code |
| Each threshold | 15 to 17 | one cycle with a forcing input and new trims, then 7 (8 at the ends of the range) decisions after a 0 and as many after a 1 |
| A forced sign | 0 to 2 | only when the search that the last decision serves is done |

Each threshold runs two searches at once. A decision after a 0 serves the first and a decision after a 1 the second, and each cycle measures for the search whose prior sign the last decision gave, so almost no cycle is spent on forcing. The threshold of a code is the worse of the two (the larger magnitude for the chosen code and code 0, the smaller reach for the ends), and their difference is printed as `hysteresis_data_mv` and `hysteresis_edge_mv`. A search that never reads both decisions, or a comparator that a forcing input 10 mV beyond the span cannot set, is an error and the deck prints no figure.

The spans near the chosen code c are in 4 mV units, about one trim step: -6 to +12 mV for c itself, and -2 to +10 mV from the code before for c+1 and c+2 (mirrored for c-1 and c-2). The ends of the range keep the old spans (-0.02 to 0.5 V for code 63), and code 0 is searched within three mean steps of where c and the mean step put it.

## Runs

| Run | Corner | Cycles | CPU s | Result |
|---|---|---|---|---|
| `signoff sim signoff/kudra.toml sampler --corner tt_1v20_27c --samples 0`, commit 10ddcd2 | tt | 251 | 257 | stops, pair does not reset (doc/notes/sampler-precharge-time.md) |
| the same with `--at precharge_ps=470` | tt | 246 | 246 | every figure |
| `--corner ss_1v14_105c --samples 0` | ss | 15 | 27 | stops in calibration |

The seconds are user time from `/usr/bin/time` around `signoff sim` with two runs side by side, so they include the two short clock runs and the operating points (about 8 s).

## Step cap

The transient keeps the 10 ps step cap, which costs about 1 s a cycle. A cycle at 20 ps cost about 0.6 s. At 40 ps the clock edges moved so much that the main run found the low time 2.3 ps away from the one the short runs trimmed, and the deck stopped, as it should. The cap also holds each threshold (see below), so it stays until a run at the product's clock can compare the figures.

## Why a decision from the operating point was not kept

The old deck took each decision as a 1.2 ns transient from its own operating point. That first decision is not the one the product takes. With the pair clocked through pi's drivers at a 470 ps low time, the data threshold at code 1 was 4.38 mV for the first decision after the operating point, and 7.43 mV for the fourth and later decisions at the same steady input. In the clocked deck the mean trim step is 6.00 mV (data) and 6.14 mV (edge) at tt without mismatch, against 3.86 and 3.91 mV from the old deck. The operating point also left the latches wherever gmin stepping ended, which moved thresholds by up to 2.3 mV. Both effects are gone now, because every decision follows one of a stated sign after many cycles of steady clocking.

## Output

Each threshold is printed as `sampler comparator SLOT code CODE prior SIGN threshold_mv X`. The deck ends with `rusage totalcputime`. On this ngspice that prints `Total elapsed time (seconds) = N`, the process's wall time, and `rusage cputime` prints nothing.
