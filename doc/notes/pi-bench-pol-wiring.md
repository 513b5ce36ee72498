# Interpolator bench with floating polarity lines

## What we saw

One `pi` bench run at tt_1v20_27c stopped with `pi_report: no clock edge between 17000 and 19000 ps`.
The clock path drew 1.6 mA instead of about 3 mA, the CML outputs of the data interpolator moved by
only 0.1 V, and the source node below the I-branch polarity switch sat near 0.05 V.

## Cause

The instance line of `kudra_clocks` in the generated deck named the polarity inputs `PID_POL_1` and
`PID_POL_0`, while the PWL sources drove `PID_POL[1]` and `PID_POL[0]`. The polarity lines floated
near mid-rail, both polarity switches of each branch were half on, and the unit tails were starved.

## Fix

The instance line now takes its pin names from the same procedure as the sources. The report's
check that every sampler clock has an edge in every measurement window is what stopped the run, so
a dead or floating control line can't pass as a result.
