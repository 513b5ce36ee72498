# Interpolator INL at the fast corner

## What we saw

With the clock receiver's second stage at 0.6u/1.2u and a 6 um x 6 um filter capacitor, the `pi`
bench gave an INL of 2.8 degrees at tt_1v20_27c, 2.6 degrees at ss_1v14_105c and 7.6 degrees at
ff_1v26_m5c. These runs used a hand netlist with the same devices as the schematic and 15 fF gate
loads in place of the samplers. That is inside the specification's 18 degrees, but far over the 4 degrees
the timing budget allows for each interpolator.

## Cause

The error repeats in every quadrant, low near k = 4 and high near k = 12. At ff the receiver's ramps
are fast and the rppd loads and MIM capacitor are at their low ends, so the I and Q currents switch
almost like steps and the output RC no longer blends them. The crossing then clusters near the
heavier branch.

## Fix

The receiver's second stage was made weaker (0.4u/0.8u), so its ramps into the pair gates are slower
at every corner. A one-quadrant sweep at ff (schematic, data interpolator, codes 0 to 16) went from
14.1 to 9.6 degrees peak to peak. The full `pi` bench (`bench/pi.tcl` with the schematic netlists of `clk_receiver`, `pi` and
`sampler_pair`) then gave:

| Corner | INL (deg) | DNL (deg) |
|---|---|---|
| tt_1v20_27c | 2.1 | 1.8 |
| ss_1v14_105c | 4.9 | 4.4 |
| ff_1v26_m5c | 5.5 | 2.8 |

The slower ramps cost linearity at ss, where the first one or two unit tails that enter an idle
branch move the phase by up to 12 ps more than a step. A small tail current leaves its pair in weak
inversion, so that pair switches on a small part of the ramp and weighs more than its share. The
error repeats every 16 codes, so the data and edge interpolators, which are 16 codes apart, see
almost the same error and their spacing moves by less than 5 ps at every corner.

We also tried a 9 um x 9 um filter capacitor in the same one-quadrant sweep. With the weaker
receiver it gave 6.2 degrees peak to peak at ff, but at ss the CML swing fell to about 0.22 V each way and the converter output only
reached 0.31 to 0.99 V. The first codes after an idle branch then stepped by up to 29 ps, so we kept
the 6 um x 6 um capacitor. A larger filter needs a converter with more gain first.
