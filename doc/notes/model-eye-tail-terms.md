# Small ISI terms in the statistical eye

The first statistical eye convolved every ISI term above 0.05 mV exactly, each split between its two nearest bins of the 0.17 mV voltage grid. At tt that was about 600 terms of the coupling tail, each a fraction of a bin. The split gives every term up to a quarter of a bin squared of extra variance, and over 600 terms that added about 2 mV rms to a distribution whose whole tail is 3.6 mV rms, so the 1e-12 eye came out 4 ps narrower than it is (model on the tt front end, schematic). It also took 44 s a corner.

The terms under 1 mV now enter as one Gaussian of their summed variance, which is what the central limit gives for hundreds of small independent terms, and the larger ones are still convolved exactly. The 1e-12 edges then moved by less than 0.2 ps when the threshold went from 1 to 2 mV, the enumerated bits from 3 to 6 either side, or the grid from 4096 to 8192 bins, and the eye takes about a second.
