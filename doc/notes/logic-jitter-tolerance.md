# Falling-edge case too loose for the stated jitter

## What failed

`tb/tb_jitter.sv` held the lock shift of the product loop within 0.35 code and that of the both-edge reference within 0.4 code of its expected pull. Those limits were set for falling edges delayed by 0.05 to 0.15 UI with 0.02 UI rms. With the stated distribution (falling edges late by 0 to 0.1 UI, uniform, and 0.01 UI rms on every edge) the reference is pulled by only 0.37 code, so a reference that did not move at all would still have passed, and so would a product detector voting on both edges (0.44 code).

## Fix

Both sides are now held to 0.15 code, and the expected pull must exceed 0.3 code for the case to count. On the RTL the product loop moves by less than 0.001 code and the reference by 0.44 code against 0.37 expected. With `tests/faults/bbpd_votes_both_edges.patch` applied, the product loop moves by 0.44 code and the case fails.
