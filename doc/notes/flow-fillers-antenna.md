# Fillers placed before the router blocked antenna diodes

To follow the rule that fillers without decaps are clean when placed before detailed routing, a hook placed `sg13g2_fill_1` and `sg13g2_fill_2` ahead of the detailed router. The router then finished with no violations after 24.6 minutes, but it found one antenna violation, and the flow's repair could not place its two diodes (ANTENNA_2 and ANTENNA_3) because every free site was already filled. Detailed placement stopped with DPL-0036 ("Use remove_fillers before detailed placement") and the run failed.

The hook is gone. Fillers go in after the detailed router and its antenna repair, in the flow's own step 5_3_fillcell, and FILL_CELLS still leaves out the decap cells.
