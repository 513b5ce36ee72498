# Edge samples after the edge code wraps

## What failed

The model-loop testbench reads each sampler's decisions per 1 GHz clock cycle m at a given code. We first paired E0 and E1 of cycle m with D0 and D1 of the same cycle m, whatever the codes. On a synthetic table made with a clock delay of 55/64 UI, where the loop has to settle at data code 52.5 (edge code 4.5), the loop never locked: the data code wandered around 48 and the run reported `locked = 0` (`tclsh tb/logic.tcl tables`, case `synthetic_52`, RTL in Icarus).

## Cause

The edge code is the data code plus 16, modulo 64. For data codes 48 to 63 the edge code wraps to 0 to 15, so in cycle m the edge sampler decides about 1.5 UI before the data sampler instead of 0.5 UI after it. The edge sample that lies between D0 and D1 of cycle m is then the edge sampler's decision of cycle m+1. Paired with cycle m, every vote in that range looked at the wrong crossing, and a quarter of the code circle had no stable lock point.

In the lane this pairing is fixed by the retimer, because the edge clock always runs a quarter period after the data clock. The logic itself needs no change.

## Fix

The AFE model took E0 and E1 from cycle m+1 whenever the edge code in force was below the data code. The model-loop testbench has since been replaced by `tb/tb_logic.sv`, whose AFE model places the edge sample at the data position plus the edge code's distance above the data code (0 to 63 codes) and carries any position past code 63 into the next cycle, which gives the same pairing. The `known_lock_52` case locks at data code 52 or 53, reached downward through the wrap, and `known_lock_8` at 8 or 9. A table written by the model must use the same convention: row m of every sampler is its value in clock cycle m of the bench clock, at that sampler's own code.
