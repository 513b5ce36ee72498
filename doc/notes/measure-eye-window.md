# Eye width and the scan window

`eye_width` samples every bit at its own start plus a phase offset and labels the sample with that bit. The phase grid covers one UI from `start`. An opening cut by either end of the grid can't be joined with the other end, because a phase just past one UI samples the next bit while still carrying this bit's label. A plain grid therefore gives a short width without any warning when the bit starts are off by about half a UI, for example when the channel and CTLE delay are left out.

We found this on paper while writing the function, not in a bench run. The function now raises a `ValueError` when the open region that holds the best height touches the first or last grid point. The caller then moves `start` (for example to `-ui/2` when the bit starts are bit centres) or corrects the bit starts. `test_eye_width_misaligned_window` covers both the error and the corrected call.

A closed eye is a real result and is returned as a width of 0, with the centre at the phase of the best height.
