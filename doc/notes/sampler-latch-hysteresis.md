# Sampler: set-reset latch hysteresis

## What we saw

The first version drove a NAND set-reset latch straight from the StrongARM outputs, with each comparator output on the top NMOS of its NAND stack. A data sampler that had to change its decision needed between 2 and 3 mV of input at ss_1v14_105c and 0.7 V common mode, in either direction, so a 1 mV input was never resolved. This came from a schematic run of the comparator alone in a hand deck (CMOS clock driver behind 50 ohm, 300 ohm source legs).

## Cause

On the top device of a NAND the gate load depends on the stored state. With the output low, the top NMOS has source and drain at ground and its channel is inverted, so its gate carries the full oxide capacitance. With the output high and the other input low, the node between the two NMOS floats up and the top device is barely on. One comparator output therefore carried about 1.5 fF more than the other, always on the side that would change the latch, so the comparator favoured its last decision.

We also tried inverters followed by a NOR latch. The hysteresis went away, but the NOR pull-up stack made the clock-to-output delay 480 ps at ss for a 10 mV input.

## Fix

Each comparator output now drives the bottom NMOS of its NAND, with the latch feedback on the top device. The bottom device has its source at ground and is on whenever the comparator output is high, so its gate load is the same in both states. The same ss case now resolves 1 mV in both directions (437 ps for the slower, falling D), and the threshold found by `bench/sampler.sp` does not depend on the previous decision.
