# Model margin with one trim step of residual

## What was wrong

The statistical eye put each comparator at the threshold that the product calibration left on the loop table. The table's comparators carry no mismatch, so every trim stayed at zero and the thresholds were the untrimmed offsets of a matched pair, 0.04 mV at ss and 0.40 mV at tt in the model bench. On silicon the calibration search keeps the first code above zero, so a comparator ends anywhere within one trim step of its zero. At 200 mVppd a few millivolts move the margin little, but near the sensitivity limit they decide it, so the model overstated the margin exactly where the loss-of-signal levels have to be set.

## Fix

Every comparator now sits exactly one trim step off zero. The step is the mean step over the trim range that the sampler deck measures in the same bench run (`lsb_data_mv`, `lsb_edge_mv`, 3.13 to 5.95 mV over the corners). A data threshold narrows its own half's eye, and an edge threshold moves the lock of the rising-edge detector by the threshold over the crossing slope.

The signs are found, not assumed. The model places the lock and the data instants for all 16 sign combinations of the four comparators at the edge offset and tracking spread in use, and keeps the one with the smallest margin. Sixteen is every combination, so the search cannot miss an interaction between the comparators, and it costs 16 placements of the lock, well under the time of one eye. Where one half sets the margin whatever the other half's data sign is, the combination that leaves the other half less is kept. The bench prints the residuals and signs it used, and the margin at the calibrated thresholds beside it.

The runs showed why neither sign can be fixed in advance. Late falling edges make the negative data threshold the worse one at every corner, because it leaves the left edge of the eye to the zeros after a late falling edge. The worse edge sign was positive at tt and ss and negative at ff at 200 mVppd, and at ss it turned negative at the sensitivity.

The same bench now prints `sensitivity_mvppd`, found by bisection over whole mVppd from 1 to 200 mVppd with the pulse response scaled and everything else held (noise, jitter, clock delays, trim steps, edge offset, tracking spread). The lock and the worst signs are found again at each amplitude.

## Results

Model bench, `KUDRA_SPICE_JOBS=2 signoff sim signoff/kudra.toml model --corner C -j 2`, one corner at a time. The model is built from the schematic blocks and the extracted sampler pair at each corner.

| Corner | Margin before, clean-clone CI run (UI) | Margin at the calibrated thresholds, this run (UI) | Margin with one trim step (UI) | Sensitivity (mVppd) |
|---|---|---|---|---|
| tt_1v20_27c | 0.305 | 0.306 | 0.291 | 24 |
| ss_1v14_105c | 0.308 | 0.308 | 0.297 | 21 |
| ff_1v26_m5c | 0.316 | 0.307 | 0.281 | 38 |

The row `sampling_margin` (at least 0.15 UI) still holds at every corner. One step costs 0.011 UI at ss, 0.015 UI at tt and 0.026 UI at ff, where the step is largest. At 200 mVppd the edge residuals move the lock by 3 to 6 ps, and at the sensitivity by 26 to 41 ps, which then takes most of the margin. At ff the margin at the calibrated thresholds is itself 0.009 UI below the clean-clone CI run. This run's tracking spread there reached -0.97 to +1.21 codes (2.18 codes peak to peak of dither at +200 ppm), but the spread of the clean-clone run is not recorded here, so the cause of that difference was not isolated.

## Open points

The sensitivities lie below the provisional assert level of loss of signal (40 mVppd), at ff by only 2 mVppd. The mean step is not the largest residual a part can keep. With mismatch the drawn pair left 6.28 mV at ff. We reran the ff run's statistical eye on its own files (`python -m kudra.stateye` with the bench's arguments and `--sensitivity`), which gave back 0.281 UI and 38 mVppd, and then again with the table's `lsb_mv` record set to 6.28 mV on every comparator. The margin at 200 mVppd was 0.280 UI, and the sensitivity came out at 41 mVppd, above that assert level. The loss-of-signal thresholds should be set against the largest residual that the sampler bench finds with mismatch, not against the mean step alone.
