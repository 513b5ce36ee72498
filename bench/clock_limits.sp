* Clock timing that the block benches are clocked at, and that the pi bench holds over every code

* precharge_ps: low time of DSCK, DSCKB, ESCK and ESCKB at the comparators' clock pins. The
* StrongARM precharges while its clock is low, so the sampler and aperture decks clock the pair
* with exactly this low time, and the pi bench requires at least this much at every code. The
* drawn pair's precharge devices were sized to reset its integrating nodes and trim array within
* about half the period at ss. Clocked through sck_driver at 450 ps of low time, its comparators
* no longer decide at the ends of the trim range at ss_1v14_105c, while 470 ps gives every
* threshold (sampler bench without mismatch, doc/notes/sampler-precharge-time.md).
* lag_ps: delay from a DSCK rise to the following DLCK rise, both at their pins. The retimer's
* first capture is a same-edge transfer from the samplers, so a longer lag eats its hold margin.
* The retimer and demux benches are clocked at exactly this lag and the pi bench requires at most
* this much at every code. The first cut gives up to 143 ps at ss_1v14_105c and 152 ps at ss with -5 C.
.param precharge_ps = 470
.param lag_ps = 160
