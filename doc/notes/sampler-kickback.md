# Sampler: kickback from the data comparator into the edge comparator

## What we saw

The first mismatch run of the 7-bit pair met the 12 mV offset row but missed the 6 mV stretch row at tt_1v20_27c, with 7.57 mV in sample 5 and 6.31 mV in sample 7 (`signoff sim signoff/kudra.toml sampler -j 3`, schematic, 10 samples at each corner, started 04:34 UTC on 20 December 2026). Both were edge comparators. The largest single-code step near the chosen code reached 8.3 mV at tt, against a mean step of 3.8 mV.

In sample 7 the calibration search chose edge code 6, with a residual of 6.31 mV, although the threshold at code 5 was 1.17 mV once the data comparator sat at its own chosen code. During the search the data comparator was at other codes, and the edge comparator read 1 at code 5. In sample 5 the edge threshold jumped from -0.78 mV at code 4 to 7.51 mV at code 5, right across the data comparator's threshold of 2.9 mV. With the data clock stopped, the same two codes gave 0.51 and 6.05 mV.

## Cause

Both comparators of a pair sit on the same CTLE outputs behind about 400 ohm. When the data comparator resolves, its integrating nodes part, and the input pair's gate-drain capacitance throws a differential charge back onto the inputs. At tt with 0.5 mV on the data comparator, this was a 2.1 mV pulse between 0.55 and 0.8 ns after the data clock, and at ff with 3 mV it was 3.3 mV about 0.25 ns after it. A data comparator near its own threshold resolves late enough to land that pulse on the edge comparator's sampling instant, 250 ps after its own clock. The edge threshold is then pushed away from the data threshold, and the edge calibration depends on where the data comparator happens to be.

## Attempt 1: neutralization

Each comparator got two NMOS of half the input device's width (3u x 0.2u), gate on one input and drain and source on the opposite integrating node. When the integrating nodes part, the charge through each input device's gate-drain capacitance is matched by an opposite charge through the dummy on the other side. The kick fell to 0.20 mV at tt and 0.31 mV at ff for the same inputs (nominal models, data comparator alone).

The rerun with the same seeds (the draws differ, because the new devices take their own) met every row at every corner, the stretch row included. The sampler section of the design note gives its figures, and the worst residual is 4.65 mV at ff_1v26_m5c. The largest step near the chosen code fell to 3.6 to 4.5 mV at tt.

The price is input capacitance and some speed. One pair's input capacitance, taken from an `.ac` run at tt, rose from 13.5 to 21.2 fF a side with the clocks low and from 31.2 to 47.9 fF with them high, so the sampler benches now stand in for the second pair with 25 fF a side. In `bench/ctle.sp`, run on its own with the four sampler loads, the CTLE's gain at 1 GHz fell by 0.05 dB and its peak moved from 2.40 to 2.29 GHz at tt and from 2.09 to 1.91 GHz at ss. With the dummies and the 25 fF second-pair load together, the aperture is 4 to 10 ps later, and a 1 mV decision takes 25 ps longer at tt and 9 ps longer at ff, but 19 ps less at ss (`bench/sampler_aperture.sp` on its own, nominal models).

## Still open

In one ff sample (sample 1 of the same run) the edge comparator's threshold at code 2 is 11.4 mV with the data comparator clocked and 5.6 mV with its clock stopped, which makes that sample's largest step 10.5 mV. The differential kick is only 0.3 mV there. The data comparator also pulls the inputs' common mode when its tail falls, and that edge comparator starts its evaluation with its integrating nodes 38 mV apart, so it sits near a point where the common mode decides. We have not traced it further. Its residual (0.88 mV) is not affected, because the chosen code is 1.
