# Half-1 clock delays folded into the wrong cycle

The first lane bench run at tt_1v20_27c wrote the interpolator delays with each column folded into one clock period after a CKI rise. The data clock of half 0 sat 626 ps after CKI at code 0, but its complement (half 1) was written as 127 ps, not 1127 ps. Read that way, the model would put the half-1 data sample of cycle m 500 ps ahead of the half-0 sample of the same cycle, and every pair of bits in the loop table would come out swapped against the retimer, which pairs D0, E0, D1 and E1 of one cycle in that time order. We saw it in `pi_delays.txt` before the model was run on it.

`pi_report` now writes each complement column as the rise that follows its true clock's rise in the same row, so the samples of one cycle stay in time order. `test_complement_follows_its_true_clock` covers a 700 ps path, where every complement rise lies past the next CKI rise. With the fix the loop on the model locked at data code 60, and the transistor lane at tt compared 150 PRBS7 bits with no error.
