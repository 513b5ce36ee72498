# Eye scan: words in a held interval

While a scan point is counted, the votes are held and the phase moves by the frequency register alone, so any error in that register drifts the sampling phase. We measured the register against the true offset at +200 and -200 ppm on every corner's table (20000 words after 6000 of settling). Its error stayed within 181 units of 2^-16 code a word (ff, +200 ppm; tt and ss within 124 and 84).

With the default of 256 words in a held interval, that moves the phase by at most 256 x 181 / 65536 = 0.71 code, so the bound is below one code with some room. The logic bench case `eyescan_200ppm_<corner>` runs the scan at +200 ppm with 256 held words and measures the loop's own position (with its fraction) against the data over each held interval. It moved by at most 0.64 code at ff, 0.28 at tt and 0.16 at ss, and by 0.47, 0.35 and 0.16 code once the words had their core-clock register.

A point that needs more bits runs several held intervals (SCAN_HOLD bits 23:16), each followed by a return to zero offsets and a relock, and their errors add up.

A first version of the bench case that starts a scan on an all-zero stream set the stuck data ahead of the register writes, so the checker counted the stuck words as link errors before the scan took over and the service check failed. The case now counts errors after the recovery only.

The design review (case E2) found the 256-word default too close to one code at ff, so `SCAN_HOLD` now resets to 128 words and two intervals a point, which keeps 5120 bits a point and bounds the drift at 0.35 code.
