# Loss of lock in service

## What failed

SERVICE had no way out except a restart, a cleared `enable` or a reset. When the far end went away, the lock detector dropped `locked` but the sequencer stayed in SERVICE, so nothing reacquired the loop and STATUS showed only the missing `locked` bit. The logic bench case `lock_loss_reacquire` removes the far end's data for 1000 words in service and then restores it. On the RTL before the fix STATUS read 0x00000c08 (SERVICE, calibrated, seeded, not locked) at the end of the case, and the PRBS count held the errors of the whole outage.

## Fix

A fall of `locked` in SERVICE now sends the sequencer back to ACQUIRE, with ACQUIRE's own time-out, and then through LOCK, which reseeds the checker, to SERVICE. Entering SERVICE clears the PRBS counts as it did before. Each such loss adds one to a 4-bit saturating count in STATUS bits 23:20, which a `restart` or a `prbs_clear` clears.

In the case the lock fell and ACQUIRE was entered 249 words after the far end went away. The lane was back in SERVICE 297 words after it returned, with STATUS at 0x00100e08 (one loss) and no PRBS error in the next 1000 words. After a `prbs_clear` the count read zero, a second removal was counted as one loss (lock fell 503 words after the data went away), and with `LIMIT_ACQUIRE` at 2000 cycles a third removal that was never restored ended in FAULT with time-out code 6 and two losses counted (STATUS 0x00200d6f). A `restart` then cleared the count. The case `scan_far_end_removed` removes the far end during a scan point instead, and the scan ends with status 6 before the lane reacquires with one loss counted.
