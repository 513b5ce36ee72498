# Sampler: trim bit lines driven from outside the cell

## What we saw

With the trim bits driven the way the logic drives them (a kit `sg13g2_buf_1` behind an estimated 300 um of Metal2, `bench/control_bit.sp`) instead of from ideal sources, the trim transfer of the extracted pair ran backwards at the weight-32 bit. At tt, with the pair on the CTLE's own output, the data comparator's threshold was 115.4 mV at code 31 and 98.6 mV at code 32, and -117.0 and -99.8 mV at codes -31 and -32. The same circuit with ideal bit sources gave 130.3 and 135.0 mV, and its reach fell from 270 to 213 mV with the drivers. On the schematic the weight-16 step went backwards too (43.9 mV at code -15, 41.6 mV at code -16). These figures come from hand sweeps of the `bench/sampler.sp` circuit with a bisection at fixed codes, nominal models, no mismatch.

## Cause

The step itself is not the problem. With the clocks stopped, the weight-32 line settles to within 1 % of the supply 0.93, 1.36 and 0.63 ns after its driver's input switches at tt, ss and ff, well inside the 10 ns word in which calibration and the eye scan move a trim.

The line cannot hold its level while the comparator evaluates. When the tail falls, the middle nodes of the selected side follow it and pull the line down through the gates of its 64 bit devices. A line held high dipped to about 1.00 V during every evaluation, 197, 138 and 254 mV below the supply at tt, ss and ff, and rose 133 to 235 mV above it during precharge. The same driver and route see 64 gates on the weight-32 line and 2 on the weight-1 line, so the heavy lines lose the most of their weight, the weights stop being binary, and code 32 came out below code 31.

## Fix

Each magnitude bit now drives its gates through a kit buffer inside the cell, sized with its weight: `sg13g2_buf_8` for bit 5, `sg13g2_buf_4` for bit 4, `sg13g2_buf_2` for bit 3 and `sg13g2_buf_1` for bits 0 to 2. The sign bit already drives only the two select inverters and keeps its line. We chose kit cells because they come drawn, tapped and checked. In the layout the six cells of each comparator are turned a quarter and stacked in a column 0.6 um outside the ring, on the comparator's outer side, with VSS towards the ring and VDD at the outer edge. The trim ports moved to that edge.

On the extracted pair, a weight-32 line held high now dips by 49, 37 and 62 mV at tt, ss and ff, and it settles to within 1 % 437, 649 and 294 ps after its driver's input switches, clocks stopped. At tt the transfer is monotonic at every code swept (-63, -32, -31, -16, -15, 0, 1, 3, 4, 7, 8, 15, 16, 31, 32 and 63), with 120.5 and 124.0 mV at codes 31 and 32 and a reach of 243 mV. The step into code 16 is 7.0 mV, about 1.8 mean steps. The drawn pair had the same wide step with ideal bit sources (7.4 mV), so it belongs to the drawn weights and not to the drivers.

Two things are left as they are. The buffers still let the heavy lines dip a little, so the mean step at tt is 3.86 mV against about 4.3 mV with ideal sources. The wide step at code 16 can hold a residual of up to 7 mV where calibration lands there, which is within the specification's 12 mV but above the 6 mV stretch.
