# Drawn comparator at the stated precharge time

With its clocks from pi's own `sck_driver` stages at a 250 ps low time, the first value stated for `precharge_ps`, the extracted `sampler_pair` no longer resets between decisions. The sampler bench found no usable threshold at ss and only a few at tt.

## What we saw

All runs are `signoff sim signoff/kudra.toml sampler --corner CORNER --samples 0` on the extracted pair without mismatch, with the schematic front end, on the deck of commit c62d40e. The node voltages come from copies of earlier working versions of the composed tt and ss decks, with the same clocks and the comparator's inner nodes saved.

At ss_1v14_105c the data comparator's integrating nodes (xa, xb) stand at 0.30 to 0.67 V and its output node ob at 0.53 to 0.84 V at the end of the low phase, against a 1.14 V supply. D never rises, so calibration reads 0 at every code down to -63 and the deck stops with "the data comparator reads 0 already at code -63".

At tt_1v20_27c the same nodes reach 1.06 V at code 0 but only 0.60 V at data code 63. The comparator then holds its last decision whatever the input. At codes 63 and -63 it never changes its decision, not even with 0.63 V at its pins, so neither end of the trim range can be measured. Near code 0 it still decides, with 3.6 mV of hysteresis on the data comparator (+1.36 mV after a 0, -2.27 mV after a 1) and 4.1 mV on the edge comparator, and at codes -2 and -1 one of the two searches ran off its 12 mV span. All 10 mismatch samples at tt stopped the same way (`signoff sim signoff/kudra.toml sampler --corner tt_1v20_27c -j 2`).

At ff_1v26_m5c every threshold is found, with 0.3 to 0.8 mV of hysteresis. The same deck at tt with the low time set to 470 ps (`--at precharge_ps=470`) also finds every threshold, with 0.7 mV. So the deck works, and the missing time is the precharge.

## Cause

The precharge devices MPRA and MPRB were widened to 2.4 um so that the drawn tail and trim array (about 100 fF) charge within the low half of a 1 GHz clock at ss, about 500 ps (see the note on the integrating-node precharge). The product's clock gives half of that. At the high codes the trim array's selected side pulls the integrating nodes further down during evaluation, so they start further from the supply.

## Fix

The comparator is kept, and the precharge time that the block benches state (`precharge_ps` in `bench/clock_limits.sp`) is raised to what it needs. We ran the sampler bench without mismatch at ss_1v14_105c with the low time set by `--at precharge_ps=N` (deck of commit eb681eb, ends of the range searched to 0.62 V). At 320, 370, 420 and 450 ps it still stopped at the ends of the trim range (a comparator at code 63 or -63 that never decides, and 7 to 23 decisions still between a quarter and three quarters of the supply when read). At 470 ps every threshold was found, with 0.3 mV of hysteresis. The stated precharge time is therefore 470 ps, about the low half of the period that the precharge devices were sized for, and the sampler and aperture benches clock the pair at exactly that.

The first cut's converter gives the comparators 473.7 ps of low time at tt but only 325.0 ps at ss (`pi` bench, continuous sweep), so the row `pi_sampler_clock_low` stands in `signoff/pending` at ss until the converter's second cut lengthens the low time. Until then the product's comparators at ss may not decide near the ends of the trim range, which the eye scan reaches. Near the calibrated codes, where the lane runs, they still decide.
