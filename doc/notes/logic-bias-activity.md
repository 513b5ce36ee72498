# Bias check stopped by one sampler beyond the trim's reach

## What failed

The first sequencer left BIAS only when all four sampler streams had shown both a 0 and a 1. In the calibration-failure case of the logic bench, D1 carries an offset of 1.5 times the trim's reach, so its stream is all zeros. The sequence then timed out in BIAS (code 2) on every corner's table, and calibration, which should have flagged D1 and trimmed the other three, never ran (`tclsh tb/logic.tcl all "calibration_failure_*"`, RTL in Icarus).

## Cause

A stuck sampler is exactly what calibration is there to find and report. Asking every stream to toggle before calibration turns one bad sampler into a stopped start-up, with no flag to say which one.

## Fix

BIAS now waits for its settle count and then for a 0 and a 1 anywhere in the data words, which still catches a dead front end or a missing clock (the BIAS time-out case holds `DATA` and `EDGE` at zero). With that change D1 is flagged (`cal_flags = 0100`), keeps a zero trim, the other three calibrate within the specification's offset limit, and the sequence goes on to ACQUIRE at all three corners.
