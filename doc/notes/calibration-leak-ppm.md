# Calibration against a far end off frequency

## What failed

Calibration used to sweep the trims twice, first with the data code at the start code and then 32 codes (one UI) later, and take the mean of the two half-way codes. A 1010 far end leaking through `CAL` shifts the two sweeps in opposite directions, so the mean cancels it, but only while the leak stays put between the sweeps. They ran about 18 us apart. At 200 ppm the far end drifts by 0.128 code a core cycle, so a 1010 pattern turns by about 230 degrees between them (design review, row T6).

The logic bench shows it with the far end drifting from reset (`+far_ppm`) on the ss table, with the 1010 leak against the same run without leak. The old RTL left the residuals at 0.25, -8.18, -2.56 and 8.68 mV (D0, E0, D1, E1) at +200 ppm and at 8.68, -5.37, -5.37 and 3.06 mV at -200 ppm, against 0.25 mV each without leak. That is three trim steps of 2.81 mV (8.4 mV) on E0 and E1 at +200 ppm and on D0 at -200 ppm, with no flag set.

## Fix

The sweep now runs once, and while it runs the loop's code is held four codes ahead of the data interpolator, so both interpolators turn one code a cycle. At each trim the ones are counted over exactly one turn of 68 cycles (64 codes and a cycle for each polarity flip). Every phase is counted as often as the phase one UI later, where the 1010 leak has the other sign, so the leak spreads the count curve and the area under it stays put.

A frequency offset still leaves a little. A turn covers 64 codes of the interpolator but 64 +- 8.7 codes of the far end's phase at 200 ppm, so one stretch of the far end's period is counted once too often or once too few. The first version turned the same way at every trim and failed the new case at -200 ppm: D0 came out one code low (residual -2.56 mV against 0.25 mV). A numerical model of the sweep on the ss table's 1010 waveform and noise (D0, nine offsets from -200 to +200 ppm in steps of 50 ppm, eight starting phases of the far end at each) put the error of the area at up to 0.55 code at -200 ppm and 0.12 code at +200 ppm. The turn that runs against the drift covers less than a period, which is why the sign matters. The interpolators now turn the other way at each trim, so the stretch that one count takes too often the next takes too few, and the same model gave at most 0.22 code at any of those offsets and phases. The model was not kept; the logic bench cases `calibration_leak_1010_200ppm` and `calibration_leak_1010_-200ppm` judge the RTL, and both now find the same trims as without leak.

The count over a turn takes 68 words at each trim instead of 8 words in each of two sweeps, so CALIBRATE grew from 3604 to 9432 core cycles and the start-up at tt from 5341 to 11169 cycles (112 us).

## Forced codes

The old sweep waited for both interpolators to reach the loop's codes before it started, so forced codes kept CALIBRATE from finishing, and the time-out case for state 4 relies on that. The turning sweep has no such wait, and in its first full bench run that case failed: with the codes forced at 56 and 40 the sweep counted at one fixed phase, finished, and the sequence went on to ACQUIRE, where it timed out as state 6. Counting at one phase is exactly what the turning is there to avoid, so forced codes now send the sweep back to its first trim on every cycle they are set, and CALIBRATE times out as before.
