# Tracking lag read against the 0 ppm lock

## What failed

The first `track` mode took its reference phase from the mean data position at 0 ppm and reported the mean position at the frequency offset against it. On the model's first typical table (since regenerated) it gave a lag of -0.28 code at +200 ppm and -0.27 code at -200 ppm (`tclsh tb/logic.tcl track`, RTL in Icarus). A lag that keeps its sign when the frequency changes sign is not a tracking lag.

## Cause

At 0 ppm the loop dithers between two whole codes around the crossing and spends about equal time on each, so its mean sits near the middle of those two codes wherever the crossing lies between them. Under a frequency offset the bench moves the data phase continuously, the dither covers fractional positions, and the mean follows the crossing itself. The difference between the two is up to half a code and has nothing to do with the offset's sign.

## Fix

The reference is now the ideal phase: the data position at which the rising-edge votes of the table balance, found by the bench from the table, the trims in use and the noise, within two codes of the 0 ppm mean. On the synthetic table with symmetric crossings it comes out at 8.497 against the known 8.5 (case `known_track_200ppm`). With the ideal phase as reference, the lag on that first table was 0.16 code at +200, -200, +20 and -20 ppm alike. On the model's current tables it is 0.07 and 0.09 code at tt, 0.24 and 0.27 code at ss, and -0.01 and 0.00 code at ff for +200 and -200 ppm. What remains is still nearly the same for both signs. We take it to come from the loop's dither of about 1.5 codes peak to peak over crossings that are not symmetric, which balances the votes slightly off the point where half of them read late, but no run has isolated that. The part that changes sign with the offset is below 0.02 code.
