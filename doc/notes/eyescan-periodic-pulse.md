# Eye scan against the statistical eye: the folded coupling tail

The logic bench's scan on the loop table is compared with the model's statistical eye on the same table. We recover the pulse response from the table itself. At each code the 127 values of a data sampler are PRBS7 circularly convolved with the pulse folded over the 127-bit period, so one division of spectra gives the folded pulse (`kudra.eyescan.folded_pulse`).

The first comparison at ss had the model's eye far more closed than the scan: trim offsets of -29 and +29 codes against -37 and +36 from the table's own 127 patterns, and 26 codes wide against 29. The cause was the coupling tail. Folded over 127 bits it becomes about 118 far taps of nearly one value (-0.65 to -0.88 mV at ss). The statistical eye takes every bit as random, so those taps add about 8 mV rms of wander, while the repeated pattern holds one more 1 than 0 in every period and turns them into a constant of under a millivolt.

The fix is `periodic_equivalent`. Adding a constant k to every tap only adds k to the waveform of repeated PRBS7, so we take the mean of the far taps out of the pulse and add it back as a threshold shift. The model's edges then lie within 0.6 code of the table's own 127 patterns at all three corners (ss: -14.06 and +14.06 codes against -14 and +14 error-free, trim offsets -37.2 and +36.5 against -37 and +36), which the test `test_model_opening_matches_the_repeated_pattern_at_ss` holds.

This applies to the scan's comparison only. The model bench's own eye comes from the unfolded pulse and random data.
