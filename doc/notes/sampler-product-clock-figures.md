# Sampler figures on the product's clock

The sampler and aperture benches clock the extracted `sampler_pair` through pi's own `sck_driver` stages at exactly the stated precharge time (470 ps of low time, `bench/clock_limits.sp`), and take every measured decision after one of a stated sign. The sampler bench finds every threshold inside one transient of about 210 clock cycles. This note compares what they give with the clean-clone CI run of commit 6b2ec95, where the pair was clocked from two bench inverters at about 500 ps of low time and each decision started from its own operating point.

## Sampler bench

The new figures are from the clean-clone CI run of commit b72a03b (`signoff/kudra.toml`, 10 mismatch samples at each corner, extracted pair with the schematic front end). Both runs give the worst or least of the 10 samples.

| Figure | Corner | 6b2ec95 | b72a03b | Why it moved |
|---|---|---|---|---|
| `offset_mv` (at most 12) | tt | 4.28 | 9.28 | a trim step is now near 7 mV (below), and calibration leaves up to one step |
| | ss | 6.18 | 7.10 | as tt |
| | ff | 4.48 | 8.95 | as tt |
| `trim_up_mv` (at least 45) | tt | 233.1 | 200.2 | taken at code 31, not 63 (below) |
| | ss | 240.8 | 225.5 | as tt |
| | ff | 228.6 | 190.1 | as tt |
| `trim_down_mv` (at least 45) | tt | 231.4 | 197.9 | as `trim_up_mv` |
| | ss | 239.0 | 214.8 | as tt |
| | ff | 226.8 | 189.7 | as tt |
| `trim_step_max_mv` | tt | 5.77 | 9.23 | the wider step |
| | ss | 7.11 | 9.69 | as tt |
| | ff | 6.29 | 8.98 | as tt |
| `lsb_data_mv`, range over the samples | tt | 3.86 (no mismatch) | 6.43 to 7.06 | first decisions against continuous clocking (below) |
| | ss | 4.00 (no mismatch) | 7.21 to 7.87 | as tt |
| | ff | 3.80 (no mismatch) | 6.15 to 6.71 | as tt |
| `hysteresis_mv` | tt | not printed | -0.84 to -0.41 | new figure |
| | ss | not printed | -0.54 to 0.69 | new figure |
| | ff | not printed | -1.14 to -0.69 | new figure |

Every row holds at every corner. The stretch row (6 mV) is missed at every corner, which gates nothing and stands in `signoff/pending`.

The trim step grew because a decision taken after many clock cycles is not the first decision after an operating point. In a copy of the old deck with pi's drivers and about 500 ps of low time, the data threshold at code 1 at tt was 4.38 mV for the first decision and 7.43 mV from the third decision on, at the same steady input. The old bench's figures were all first decisions, while the product clocks its comparators continuously, so the new figures are the product's. The lane and model benches read `lsb_data_mv` and `lsb_edge_mv` from this deck without mismatch, so their trim model takes the wider step, and the model's residual of one step on every comparator grows with it.

With the wider step, code 63 at ss lies near or past 0.6 V at the pins, beyond what the CTLE delivers, and a forcing input of -0.46 V left the comparator at code -31 reading 1. The reach is therefore taken at codes 31 and -31, searched from just past zero to 0.33 V. Since the trim converter is monotonic, the reach at half the range is a lower bound of the whole range's.

## Calibration next to zero

The deck calibrates by the logic's rule, the lowest code that reads 0 with `CAL` asserted, so the residual lies between zero and one step above it. Where code 0's threshold sits within the hysteresis of zero, the decision at code 0 follows the one before it and the rule can take code 1. At ff without mismatch (`signoff sim signoff/kudra.toml sampler --corner ff_1v26_m5c --samples 0`, commit 58015d4) code 0's threshold was -0.03 mV after a 0 and 0.69 mV after a 1, for both comparators nearly alike, and calibration chose code 1 for both, where the threshold is 8.43 and 8.66 mV. That is the one step of residual that the model already assumes on every comparator, and it is why the stretch row of 6 mV is missed even without mismatch.

## Run time

One mismatch sample took 124 to 197 CPU s in the CI run above, on eight busy cores, against the 100 CPU s of the plan (`bench_time_allowances` in `signoff/pending`).
