# Logic clock duty cycle at the slow crossings

## What we saw

At the slow crossed corners the logic clocks of both interpolators (`DLCK`, `ELCK`) are high for about 60 % of the period, and the shortest low pulse during the quadrant crossing of the `pi` bench falls under the 350 ps of the row `pi_shortest_pulse` (schematic, `make crossed`):

| run | high, median (ps) | low, median (ps) | min_pulse_ps |
|---|---|---|---|
| ss_1v14_m5c | 604 | 398 | 348.7 |
| ss_1v14_105c_rcbcs | 652 | 351 | 299.8 |
| ff_1v14_105c | 491 | 509 | 486.1 |
| ff_1v26_m5c_rcwcs | not taken | not taken | 492.2 |

The locked ss_1v14_105c gives 381 ps, so the margin was already small there.

## Cause

The converter after the CML stage is a single-ended OTA per phase: its output XA is pulled up by a mirror of one diode load and pulled down through a second mirror (N2, then MDA) of the other. The pull-down path has one more pole, so XA falls later than it rises, and the logic branch's inverters, whose PMOS are twice the NMOS, see the long high time. The effect grows with slow devices and with a small CML swing, and the bcs load resistors (280 ohm rppd) cut the swing by a quarter, which is why ss with bcs passives is the worst case.

## Attempts

Attempt 1: MDA and MDB 1u to 1.5u (faster pull-down) and MLA1P and MLB1P 1u to 2u (higher trip point of the first logic stage). The OTA output then no longer reached the trip point at ss: the `pi` bench found no clock edge at ss_1v14_105c_rcbcs or at ss_1v14_m5c (`pi_report: no clock edge between 17000 and 19000 ps`). Reverted.

Attempt 2: MLA1P and MLB1P 1u to 2u alone. At ss_1v14_105c_rcbcs the shortest pulse rose from 299.8 to 452.4 ps, but the logic clocks' delay now changes with the code: INL 16.8 degrees (5.2 before), DNL 12.6 degrees, and `codes` 63, which misses the row `pi_codes`. With the higher trip point the first logic stage switches where the shape of XA still depends on the branch weights. Reverted.

## State

The interpolator is unchanged. The case at ss_1v14_m5c is held by the row `pi_shortest_pulse_cold_slow` (`at` on ss_1v14_105c) and stands in `signoff/pending` with its best figure. Sign-off's own run of that row (`signoff sim signoff/kudra.toml pi --corner ss_1v14_105c --at temp=-5`, with the 7-bit sampler pair) gives 344.7 ps. The case at ss_1v14_105c_rcbcs can't be a row, because sign-off takes res and cap only from a corner. A fix has to correct the duty cycle without moving the switching point of the first stage, for example by a pull-down mirror with its own diode matched to the pull-up path, or a duty-cycle-correcting stage in the logic branch; the lane and the `pi` bench must be rerun at every corner after it.
