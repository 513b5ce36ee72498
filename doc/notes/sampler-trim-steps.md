# Sampler: trim DAC steps around zero and between signs

## First step too large

The first trim DAC had one sign-select NMOS per side, from the tail to a shared node, with the five binary bit devices above it on the integrating node. At ss_1v14_105c the residual offset after the calibration search was 8 mV with a nominal LSB of 3.9 mV (schematic, `bench/sampler.sp`, no mismatch).

The bit gates are shared by both sides, so as soon as any bit is set, the bit devices of the unselected side connect its floating shared node to that side's integrating node. That node carries the drain of a wide select device, and its capacitance appears all at once at code plus or minus 1. The first step away from zero was therefore much larger than the others.

Every weight now has its own stack of a bit device on top and a select device below, both with the weight's multiplier. The floating capacitance of the unselected side now grows in proportion to the code and slows the same side that the current favours, so it adds to the trim and keeps the transfer monotonic.

## One sign three times stronger

With that change a code of -4 moved the threshold by 38 mV and a code of +4 by 12 mV. Swapping the select lines between the sides moved the asymmetry with the sign, not with the side. The sign bit drove one select line directly from the bench source, and a small inverter inside the cell drove the other. When the tail falls at the start of evaluation, it couples into the select gates through the 31 select devices and pulls the inverter-driven line down, which weakens that side's trim current. The line held by the ideal source did not move.

Both select lines now come from equal inverters inside the cell (`sb` from the sign bit and `sa` from `sb`), so both signs see the same kick whatever drives the sign bit. Codes of +4 and -4 then gave +17.9 and -17.7 mV at tt. The kick still depends on the select drivers, so the trim LSB is set with them in place (`L=0.4u` units, about 3.3 mV at tt).
