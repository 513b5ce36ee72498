# Releasing forced codes in service

## What failed

While `force_codes` held the clock, a far end off frequency kept moving, by 0.128 code a word at 200 ppm, so 1000 held words let it slip 4 UI. After the release the loop came back a few codes to a lock point whole bits away from where the checker had been seeded. Its windows stayed balanced, so `locked` stayed set, no loss was counted, and the free-running checker counted about half the bits as wrong until a `prbs_clear` or a `restart` (design review, row C1). The checker also counted the words sampled at the forced phase. On the RTL before the fix, the logic bench case `force_codes_release_200ppm_1000` stayed in SERVICE after the release with no loss counted, counted 1003 words while forced, and counted 24952 PRBS errors after the release.

## Fix

The sequencer registers `force_codes` and takes its release in SERVICE as a loss of lock. It returns to ACQUIRE and counts the loss, and the lock detector is cleared on that return, since its `locked` was frozen during the hold and still reads set. The lane then needs two fresh balanced windows, LOCK reseeds the checker, and the counts start from zero in SERVICE. The checker counts no word while the codes are forced. The cases `force_codes_release_200ppm_1000`, `_200ppm_160`, `_minus_200ppm_1000` and `_minus_200ppm_160` now see ACQUIRE right after the release, SERVICE again 530 words later, one loss in STATUS, no word counted while forced, and no PRBS error once SERVICE is entered again. The case `force_codes_release` at 0 ppm now expects the loss too, and still sees the loop back within 0.30 code of its lock.

The case `scan_registers_written` releases forced codes in SERVICE and starts its next scan 300 words later. With the fix the lane is in ACQUIRE by then and the start was refused (status 5), so the case now waits for SERVICE again before it goes on. Its figures did not change.
