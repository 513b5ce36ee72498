# Sampler deck run time over its allowance

The sampler bench (`bench/sampler.sp`) takes 92 to 158 CPU seconds a mismatch sample on the extracted pair, against the 30 s that Kudra architecture (section Verification budget) allows. We looked for time that could be cut with every figure kept and found none. Every cut we tried moved the figures, and a calibrated code with them, so the deck is unchanged apart from a comment on the hazard.

## Runs

Each run is `signoff sim signoff/kudra.toml sampler --corner CORNER` with all 10 samples, on the extracted `sampler_pair` and the schematic front end. The machine was shared with three to six other simulations, and the same deck took 98 s at one time and 170 s at another, so the seconds compare only within a run or between runs side by side.

| Corner | Run | CPU s, 10 samples | Wall s a sample | Decisions a sample |
|---|---|---|---|---|
| tt_1v20_27c | `-j 2` | 949 | 81 to 101 | 119 to 137 |
| ss_1v14_105c | `-j 1` | 916 | 81 to 110 | 119 to 137 |
| ff_1v26_m5c | `-j 1` | 1580 | 134 to 183 | 119 to 137 |

The figures of these runs are the ones the deck prints today:

| Corner | `offset_mv` worst | `trim_up_mv` least | `trim_down_mv` least | `trim_step_max_mv` worst | Codes, data | Codes, edge |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 4.277 (sample 4) | 233.1 | 231.4 | 5.77 | -2 to 5 | -3 to 3 |
| ss_1v14_105c | 6.177 (sample 4) | 240.8 | 239.0 | 7.11 | -3 to 4 | -2 to 3 |
| ff_1v26_m5c | 4.480 (sample 5) | 228.6 | 226.8 | 6.29 | -3 to 5 | -4 to 4 |

## Where the time goes

Each decision is a transient from its own operating point. We timed the parts with `rusage` in a copy of the tt sample 1 deck. The operating point first runs 100 Newton iterations that fail on all but one of the 3774 operating points of the three runs, then dynamic gmin stepping for about 125 more, 0.30 s in all. The 1.2 ns transient then takes 158 time points and about 500 iterations, 0.50 s, because the 10 ps step cap sets nearly every step. An iteration costs about 1 ms, 87 % of it in loading the 244 PSP devices. A sample holds 7 calibration decisions and, for each comparator, 8 for each end of the range, the chosen code and the two codes either side of it, and 9 for code 0 when the chosen code lies further out, so 119 to 137 decisions at 0.8 s each.

## What we tried

| Change | Time | What it did to the figures |
|---|---|---|
| `option noopiter`, no direct Newton attempt | operating point 0.30 s to 0.12 s, and the tt sample 1 deck 145 s instead of 170 s side by side | tt: 6 of 10 samples moved, the edge code of sample 6 went from 0 to 1 and its `offset_mv` from 1.24 to 3.14 mV |
| 40 ps step cap | 158 to about 80 time points, a decision 0.63 s to 0.39 s with `option noopiter` | tt sample 1: `offset_mv` 2.84 to 2.49 mV, `trim_up_mv` 236.3 to 234.3 mV |
| both | 639 CPU s for the 10 tt samples (`-j 1`), 64 s a sample | tt: all 10 samples moved, codes changed in samples 4, 6 and 7, `offset_mv` by up to 3.5 mV |
| reading the latches before 1.2 ns | 10 to 30 % of a transient | not run in full, see below |

The whole-run trials are the tt run above with only the deck changed, and the sample 1 trial is that sample's composed deck run on its own.

A shorter transient is unsafe at ss. There a latch that the comparator flips at the data clock can still be falling at 1.07 ns (1.06 V at 0.8 ns, 0.04 V at 1.07 ns), and near a threshold a latch output can swing to half the supply and back after its clock falls (D to 0.57 V at 0.8 ns, E to 0.46 V at 1.07 ns). Several decisions in one transient were not tried, because the state that a decision starts from changes it (below). Fewer decisions, such as narrower spans or fewer steps at the ends of the range, change the bisection grid and so every threshold.

## Cause

The set-reset latches are left in whatever state the operating point's gmin stepping ends in. Of the 1244 operating points of the tt run, 153 had a latch output between 0.1 and 1.0 V, balanced on the latch's unstable point. The state changes with any change to the numerical path, the end of the previous transient included, and a decision near a threshold depends on it. With both latches held low or both held high in the operating point by `.ic` (a copy of the sample 1 deck of the run with a 20-step bisection), the data comparator of sample 1 at code 0 has its threshold at -8.12 mV from the low state and -7.67 mV from the high state at tt, and at -6.40 and -8.70 mV at ss. The printed figures show the same effect. At tt sample 6 calibration kept edge code 0 because the comparator read 0 at zero input, and the threshold search then put that code at -0.26 mV. Five of the 30 samples of the three runs end with a residual below zero, down to -2.13 mV at ss sample 7 against a trim step of about 4 mV. That is as much as the margin to the 6 mV stretch row, which the ss run misses with 6.18 mV at sample 4.

The step cap is needed as well. With the latch state held, the same threshold at tt is -8.110, -8.123, -8.184 and -8.376 mV with caps of 5, 10, 20 and 40 ps. The truncation error control alone works to the relative tolerance of 1e-3 of each node voltage, about a millivolt, far above the microvolts that decide a comparator.

## Fix not made

Holding the latches in a stated state for each decision (`.ic` on D, DB, E and EB held every operating point in that state in the test above) makes the operating point unique. With the state held, `option noopiter` left the threshold unchanged to ten digits and saved 15 % of the iterations. The figures would move once, by up to about 2 mV at ss, and the bench would have to say which prior state a threshold is taken from, or take both and double the decisions. That changes what the sampler rows judge, so it was not made here. Even then a decision costs about 0.65 s at the 10 ps cap, so 30 s a sample would allow about 45 decisions, a much smaller search than the one the figures are defined on.

## Aperture deck

`signoff sim signoff/sampler_pair.toml aperture --corner tt_1v20_27c -j 1` took 244 CPU s and 246 s wall. It runs 59 transients of 2.6 ns, 53 of them with a 5 ps cap for the searches and 6 with a 1 ps cap for the measured instants. Its decisions are read in the second clock cycle, and `option noopiter` left every figure identical except `ctle_offset_mv`, which moved from 1.07e-10 to 1.19e-10 mV (zero to the solver's precision). It took 246 s, no measurable saving, because the skipped Newton attempts are under 5 % of that deck. It was not adopted. Its step caps set the same kind of accuracy as in the sampler deck and were not changed.
