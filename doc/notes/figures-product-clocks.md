# Lane and model figures with the blocks clocked as the product clocks them

With the sampler, aperture, retimer and demux benches clocked through pi's own driver stages, the continuous interpolator sweep and the model's rows printed by the lane bench, most figures of the slice stay within a few percent of the clean-clone CI run of commit 6b2ec95. The ones that moved by more than 10 % are below, with the figures of the clean-clone CI run of commit 17a2152 (schematic netlists with the extracted sampler pair, model figures marked). The `pi`, sampler, retimer and demux benches have notes of their own (`doc/notes/pi-continuous-sweep.md`, `doc/notes/sampler-product-clock-figures.md`, `doc/notes/retimer-demux-clock-lag.md`).

| Figure | Corner | 6b2ec95 | 17a2152 | Why it moved |
|---|---|---|---|---|
| Mean trim step of the data comparator without mismatch (mV), the lane bench's sampler deck | tt | 3.86 | 6.75 | the comparator clocked continuously, not a first decision after an operating point |
| | ss | 4.00 | 7.77 | as tt |
| | ff | 3.80 | 6.44 | as tt |
| Sensitivity, lowest launch with 0.15 UI of margin (mVppd, model) | tt | 23 | 37 | the model puts one trim step of residual on every comparator, and the step is about 60 % wider |
| | ss | 26 | 45 | as tt |
| | ff | 26 | 41 | as tt |
| Aperture after the data clock (ps), the lane bench's aperture deck | tt | 65.2 | 71.8 | the pair is clocked through pi's `sck_driver` stages with their slower edges, and the untrimmed threshold is the one after a 0 |
| | ss | 94.5 | 103.7 | as tt |

The sampling margin with one step of residual moved from 0.302, 0.287 and 0.295 UI at tt, ss and ff to 0.289, 0.273 and 0.282 UI, less than 10 %. The sensitivity now lies above the 40 mVppd at which the plan for loss of signal asserts LOS at ff, so that plan's window must be set again before the detector is built (the `los` row of `signoff/pending`).
