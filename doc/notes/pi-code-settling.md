# Interpolator bench: codes measured before they had settled

## What we saw

The first version of the `pi` bench held each code for three clock periods and measured the last two.
At ss_1v14_105c (schematic, prototype netlist of the same devices) the half skew jumped to about 7 ps at
data codes 17 and 49 and was under 1 ps elsewhere. The first run also left 2 to 4 ps of error on the
code measured right after start-up, with 6 ns of start-up time.

## Cause

Codes 17 and 49 are the first codes after POL[0] flips while the I branch carries no current. The I
branch's source nodes float while its weight is zero, and the first unit tail (50 uA) that comes back
has to pull them down again. At ss this takes more than one clock period, so the first measured edge
was still moving (980 ps, then 991 ps, against the other codes' steady values). The start-up error
came from the bias and tail nodes, which settle over a few ns.

## Fix

Each code is now held for four periods and the report measures the last two, and the bench waited
15 ns before the first step (now 100 ns, for the bias cell's filter, `doc/notes/bench-time.md`). The report also measures the return to code 0 after the full turn and
prints the difference as `wrap_error_ps`, which shows any code that is still settling. In the lane the
slew limiter moves one code per 10 ns core cycle, so the interpolator has ample time there.
