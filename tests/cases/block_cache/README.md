# Block cache test inputs

Small netlists written for the block cache tests. The deck `deck.sp` instantiates `top`, which uses `amp` and never `unused`.

| File | Change from `cells.spice` | Key of `deck.sp` |
|---|---|---|
| `cells_other_bench.spice` | another title line and comment, and a longer resistor in `unused` | the same |
| `cells_fault.spice` | a narrower transistor in `amp` | another |
| `cells_continued.spice` | a parameter on the continuation line of an instance of `amp` | another |

`chunk_garbled.txt` is a waveform record of the pi sweep with one number that can't be read.
