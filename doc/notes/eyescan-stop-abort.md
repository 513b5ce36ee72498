# Eye scan: stops and aborts in the middle of a point

## What failed

The design review (case T5) found that a `stop` in the first cycle of a point left the scan idle with the votes held and the phase offset applied. MOVE asserts `hold_votes` and sets the phase offset in its first cycle, but the stop logic still saw `hold_votes` low there and took the path for a scan with nothing applied, which ends at once. The CDR then ran open-loop on its frequency register while STATUS read locked, and only a reset brought it back.

The logic bench case `scan_stop_sweep` writes `next` and `stop` back to back, or any number of cycles apart, across the whole point. On the RTL before the fix it missed three of 67 stop cycles:

- one cycle after `next` (the review's case), with the votes held and 8 codes of phase offset left on the idle scan
- the last cycle of the relock, where the point went on to be reported and the stop was lost
- the cycle of the report itself, where the next point started

The same run also counted PRBS words in service while an offset was still out. An abort (the lane leaving service, a loss of lock, or a write of `force_codes`, `force_trims`, `prbs_loopback` or `prbs_clear`) dropped the offsets and released the votes in one cycle. The scan then read idle at once, so in-service counting resumed while the data interpolator was still up to 31 codes from the loop's code and the trims were still moving. The case `scan_registers_written` saw 26 such cycles.

That case also showed a count overrun. A point compared its word counters with `hold_words` and the settling words for equality, so a smaller `SCAN_HOLD` written during a count ran the counter past it and on for 4062 more words before it wrapped.

## Fix

- A stop from the first cycle of MOVE to the end of COUNT now goes to RETURN. The offsets come home with the votes held, the settling words pass, and the loop relocks before the scan reads 6. A stop in the last relock cycle ends the scan there.
- An abort goes to a new step, HOME. The votes stay held while the offsets travel home through the slew limiters, and the scan reads busy until they have arrived and the settling words have passed. After that it reads 6 and PRBS counting resumes. There is no relock, because the lane has left service or the codes are no longer the loop's own.
- Word counters stop at the first count that reaches the setting, not only at an equal count.

With the fix all 67 stop cycles end with status 6 within 33 cycles, with the votes released, both offsets at zero and the lane locked in service. No PRBS word is counted with an offset out in any of the new cases.
