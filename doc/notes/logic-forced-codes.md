# Forced codes and the loop

## What failed

Forced codes replaced the loop's codes ahead of the slew limiters, but the loop kept voting on the samples taken at the forced phase. Those votes all said the same thing, so the phase accumulator walked away from the lock and the frequency register wound up. The logic bench case `force_codes_release` forces the data code 4 codes above the lock for 1000 words in service and then releases it. On the RTL before the fix the loop code left the forced code in 986 of the 1000 words, the frequency register moved in every word, lock was lost, the first free loop code after the release was 10 codes from the forced code the interpolator stood on, and 22783 PRBS errors were counted after the release.

## Fix

While `force_codes` is set, the loop's phase accumulator sits on the forced data code (at mid-code) and the frequency register keeps its value. The votes have nothing to act on, and the lock detector is frozen as it is during a held scan interval, since votes at a forced phase say nothing about the loop's own lock. When `force_codes` is cleared the loop starts from the code that the interpolator already sits on, with its old frequency, so its first codes are the forced code and the votes bring it back by at most one code a word. The same case now sees the loop on the forced code in every word, a frozen frequency register, at most one code of movement a word after the release, the loop back within 0.30 code of the lock on average, no loss of lock and no PRBS error.

## Frequency clamp

The frequency register saturated at 4 codes a word, which the slew limiter (one code a word, 16 codes in 17 words across a quadrant) could never follow. A loop wound up that far would run ahead of its interpolator, and its votes would no longer describe the code it holds. The register now saturates at half a code a word (32767 units of 2^-16 code, about 780 ppm), which leaves room for the proportional steps (about 0.3 code a word at the default gain) inside what the limiter follows. That is about four times the 200 ppm the lane must track, so no tracking case comes near it.
