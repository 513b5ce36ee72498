# LOCK with traffic other than PRBS7

## What failed

LOCK waits for the checker to run error-free for 16 words after its seed, which only PRBS7 can do. Any other far end (PRBS15, traffic) matches the seeded reference on about half its bits, so LOCK timed out into FAULT with code 7 and the lane never reached SERVICE (design review, row C8). The logic bench case `lock_without_prbs` stands in for such a far end by inverting one data bit in every ten from ACQUIRE on, so no word is ever clean while the loop still locks. On the RTL before the fix it ended in FAULT with STATUS 0x00000d7f, and there was no setting that let it through.

## Fix

LOCK_CONFIG bit 16 lets LOCK pass on lock alone. It resets to 0, which keeps the PRBS step. With the bit set, the same case reaches SERVICE and stays locked with no loss (STATUS 0x00000e08 after 2000 words). The PRBS counts in SERVICE then count the traffic's mismatches and mean nothing.
