# Sampler: select line drivers for the 7-bit trim

## What we saw

The 7-bit trim added a 32-unit weight to each side (bit device and select device, both 0.15u x 0.4u with m=32) and moved the sign to bit 6. With the sign-select inverters left at their 6-bit size (1u and 0.5u), the mean trim step at ss_1v14_105c fell from 2.27 mV to 1.57 mV over codes -31 to 31, and the reach was only +110 and -117 mV at codes +63 and -63. The steps were 1.4 mV a code near zero and 2.1 mV near the ends. These figures come from hand sweeps of the data comparator on the schematic without mismatch (the `bench/sampler.sp` circuit with a bisection at fixed codes), against 2.27 mV from the 6-bit `bench/sampler.sp` at the same corner.

## Cause

Each select line now carries 63 select gates instead of 31. When the tail falls at the start of evaluation it pulls the selected line down through those gates, and the inverter that holds the line recovers with a time constant that doubled with its load. The trim current is weakest exactly while the input pair integrates, so the trim lost about a third of its strength.

## Fix

Both sign-select inverters are twice as wide (2u and 1u), which gives the line the same recovery time as in the 6-bit cell. The mean step over -31 to 31 is then 2.38 mV at ss, close to the 6-bit figure, and the reach is +168 and -170 mV. The LSB still depends on this kick, so the drivers must be resized together with any change of the select load, and the layout has to keep the select lines short.

## Speed

The 32-unit weights add drain capacitance on the integrating nodes and the tail. `bench/sampler_aperture.sp`, run on its own on the schematic with nominal models, gives the following against the 6-bit cell:

| Corner | Aperture (ps) | Clock to output, 10 mV (ps) | Clock to output, 1 mV (ps) |
|---|---|---|---|
| tt_1v20_27c | 35.0 to 39.1 | 244.9 to 249.2 | 307.3 to 303.8 |
| ss_1v14_105c | 43.7 to 42.7 | 345.7 to 343.0 | 437.5 to 426.7 |
| ff_1v26_m5c | 27.7 to 31.7 | 179.2 to 186.2 | 218.6 to 229.2 |

The aperture moves by at most 4 ps and the 1 mV decision by at most 11 ps (ff), so the speed stays close to the 6-bit cell.
