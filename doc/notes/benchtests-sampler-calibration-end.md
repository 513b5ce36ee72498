# Sampler bench: calibration at the end of the trim range

The calibration search in `bench/sampler.sp` halves the code range from -32 to +32 and keeps `code_hi`, the lowest code at which the sampler reads 0 at zero input. When the threshold is still below zero at code +31, no step ever reads 0 and `code_hi` stays at 32. The deck then mapped 32 to -32 by subtracting 64, as if the codes were two's complement. The bit sources turned -32 into the sign bit plus a magnitude of 32, which drives the bit-4 gate to twice VDD and leaves bits 0 to 3 low, so the trimmed threshold was taken at an effective code of -16.

A stand-in sampler shows it (`test_sampler_calibration_stops_at_the_last_code` in `model/tests/test_bench_decks.py`). Its data threshold is -94.5 mV untrimmed with a 3 mV LSB, so code +31 leaves -1.5 mV. The committed deck printed calibration code -32 and `offset_mv = 134.5` at tt_1v20_27c. The search is the one that the mismatch rows use, so the figure was wrong only for a sampler near the end of its range, and in the failing direction.

We now clamp `code_hi` to 31, in the calibration codes printed and in the codes applied for the trimmed thresholds. The same run gives code 31 and `offset_mv = 1.46`. The negative end needed no change, because the search never lowers `code_hi` below -31.

Two things stay as they are. The residual can reach one LSB rather than half, because the search keeps the first code above zero, as the logic does when it takes the code where the count crosses half. The deck also reports the residual at code +31 or -31 without a flag, whereas the logic rejects a sampler whose crossing lies at either end of the sweep. The trim range rows (`trim_up_mv`, `trim_down_mv`) and `offset_untrimmed_mv` show such a sampler.
