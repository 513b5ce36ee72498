# Forced trims during calibration

## What failed

Forced trims replaced the swept trims at the samplers, but the sweep went on counting as if its own trims were applied. Forced to -63 part of the way up, D0 counted ones at every later trim, its area came out far from its threshold, and it could still pass the window test, so a wrong trim was taken and `calibrated` set (design review, row C4). The logic bench case `force_trims_calibrate` forces D0 to -63 when the sweep is at trim +8. On the RTL before the fix the sweep moved on in all 4500 held cycles, and the lane did not reach SERVICE after the release.

## Fix

`force_trims` now holds the sweep at its first trim in the same way as `force_codes`: while it is set the sweep restarts every cycle, so CALIBRATE neither ends nor takes a trim. Once it is cleared the sweep runs again from -63. The same case now sees the sweep at -63 and CALIBRATE going on in every held cycle, and after the release the trims and flags equal those of a clean calibration in the same run.
