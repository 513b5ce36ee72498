# Sampler figures on the product's clock

The sampler and aperture benches now clock the extracted `sampler_pair` through pi's own `sck_driver` stages at exactly `precharge_ps` (250 ps) of low time, take every measured decision after one of a stated sign, and, in the sampler bench, find every threshold inside one transient. This note compares what they give with the clean-clone CI run of commit 6b2ec95, where the pair was clocked from two bench inverters at about 500 ps of low time and each decision started from its own operating point.

The short answer is that the drawn comparator does not reset within 250 ps at tt and ss (doc/notes/sampler-precharge-time.md), so the offset and trim rows have no figure there, and every figure that does come out, except the aperture at ff, has moved by more than 10 %.

## Sampler bench

New runs are `signoff sim signoff/kudra.toml sampler --corner CORNER`. The ff figures are the worst or least of its 10 mismatch samples (`-j 2`, commit f3c6fdf) unless marked without mismatch (`--samples 0`, commit c62d40e), and the tt and ss runs are on commit c62d40e. The 6b2ec95 figures are the worst or least of its 10 mismatch samples, and its mean trim steps come from the lane bench's run of the deck without mismatch.

| Figure | Corner | 6b2ec95 | Now | Why it moved |
|---|---|---|---|---|
| `offset_mv` | tt | 4.28 | none | the deck stops: at codes 63 and -63 the comparator never changes its decision |
| `offset_mv` | ss | 6.18 | none | the deck stops in calibration: D never rises at any code |
| `offset_mv` | ff | 4.48 (sample 5) | 9.41 (sample 1) | the trim step is twice as wide (below), so a residual can reach 9 mV, and with up to 1 mV of hysteresis calibration can keep the code above the one nearest zero |
| `trim_up_mv`, `trim_down_mv` | tt | 233.1, 231.4 | none | as `offset_mv` |
| `trim_up_mv`, `trim_down_mv` | ff | 228.6, 226.8 | 471.9, 463.9 | twice the step |
| `trim_step_max_mv` | ff | 6.29 | 9.32 (sample 9) | twice the mean step, but more even |
| `lsb_data_mv`, `lsb_edge_mv` | tt | 3.86, 3.91 | none (6.08, 6.17 with a 470 ps low time) | see below |
| `lsb_data_mv`, `lsb_edge_mv` | ff | 3.80, 3.81 | 7.89, 8.38 without mismatch (7.60 to 8.23 and 8.12 to 8.77 over the samples) | see below |
| `hysteresis_mv` | tt | not printed | 3.63 data, 4.05 edge at code 0, before the deck stops | incomplete precharge |
| `hysteresis_mv` | ff | not printed | -0.96 (sample 8), -0.48 to -0.96 over the samples | after a 0 the threshold is lower than after a 1 |

The mean trim step doubled because a decision taken after many clock cycles is not the first decision after an operating point. In a copy of the old deck with pi's drivers and about 500 ps of low time, the data threshold at code 1 at tt was 4.38 mV for the first decision and 7.43 mV from the third decision on, at the same steady input. The old deck's figures were all first decisions. With pi's drivers the first decision alone moved the mean step from 3.86 to 4.20 mV and the upward reach from 242 to 262 mV at tt. Both the lane and model benches read `lsb_data_mv` and `lsb_edge_mv` from this deck, so their trim model takes the wider step as soon as the deck gives one.

The ss row of `signoff/pending` (`sampler_offset_stretch_ss`) keeps the old 6.18 mV, because there is no new ss figure.

## Aperture bench

Runs are `signoff sim signoff/sampler_pair.toml aperture --corner CORNER` on commit c62d40e.

| Figure | Corner | 6b2ec95 | Now | Why it moved |
|---|---|---|---|---|
| `aperture_ps`, `aperture_edge_ps` | tt | 65.2, 66.5 | 43.6, 45.9 | the pair is clocked through pi's driver, half as wide as the old bench inverters, and starts each decision incompletely precharged; the two causes were not separated |
| `aperture_ps`, `aperture_edge_ps` | ss | 94.5, 98.2 | none | the deck stops: the untrimmed threshold search never changes the decision |
| `aperture_ps`, `aperture_edge_ps` | ff | 43.3, 43.4 | 40.5, 42.2 | within 10 % |
| `hysteresis_mv` | ff | not compared | -0.09 | |
| `hysteresis_mv` | tt | not compared | 5.86 | incomplete precharge |

The untrimmed threshold is now searched after a forced 0, so it is the rising threshold (2.05 mV for the data comparator at tt), and the aperture step, which always follows a 0, is centred on it. The deck took 247 CPU s at tt, 240 s at ss (stopped) and 272 s at ff, against its 250 s, with its threshold searches at a 10 ps step cap and its timing searches at 5 ps.

## Not run

## Mismatch samples

`signoff sim signoff/kudra.toml sampler --corner tt_1v20_27c -j 2` on commit c62d40e stopped in every one of its 10 samples. In all of them neither comparator changes its decision at codes 63 and -63, and in each sample 5 to 10 searches near the chosen code ran off their spans. Calibration chose codes -1 to 2. The chosen code's own searches finished in every sample, with 1.2 to 5.9 mV between the threshold after a 0 and after a 1, and the worse of the two up to 10.5 mV (edge comparator, sample 6), so the offset at tt would be near the 12 mV row even if the ends of the range could be measured. The samples took 122 to 173 CPU s each, 1414 s for the 10 with two running side by side on a shared machine.

`signoff sim signoff/kudra.toml sampler --corner ff_1v26_m5c -j 2` on commit f3c6fdf ran every sample through. It meets `sampler_offset` (9.41 mV worst against 12), `trim_range_up` and `trim_range_down`, and misses the stretch row in 5 of 10 samples. The samples took 138 to 163 CPU s each, 1502 s for the 10. On commit c62d40e, with the ends of the range searched only to 0.62 V, two ff samples stopped because code 63 or -63 lay beyond it (up to 0.57 V after a 0 and past 0.62 V after a 1), so the span is now 0.8 V. The ss run of 10 mismatch samples was not made, since the deck stops in calibration there without mismatch.
