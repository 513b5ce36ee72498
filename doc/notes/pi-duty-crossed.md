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

Attempt 3: the first logic stage is left as it was, so XA's load and the first trip point do not move, and the duty cycle is corrected in the second and third stages of both logic chains. MLA2P and MLB2P go from 3u to 2u, which lowers the second stage's trip point, so the rising LA1 switches it sooner and LCK falls earlier. That stage also pulls LA2 up more slowly and switches later on the falling LA1, which would delay LCK's rising edge, the one the retimer captures on. MLA3P and MLB3P (8u to 7u) and MLA3N and MLB3N (4u to 5u) lower the third stage's trip point and give that delay back. The input capacitance of the third stage stays at 12u of gate.

We sized it with single-code runs of the `pi` bench deck (data code 8, edge code 24, 14 ns, kit corner sections written into the deck as sign-off writes them). Moving the fall edge by more than about 20 ps at ss and -5 C always moved the rising edge too, for example 2u PMOS in the second stage alone gave a 45 ps longer low time but a rising edge 15 ps later. The chosen sizes moved the edges of `DLCK` as follows:

| corner | rising edge (ps) | falling edge (ps) | high time, before and after (ps) |
|---|---|---|---|
| ss_1v14_105c at -5 C | +1.5 | -19.7 | 595.8, 574.5 |
| ss_1v14_105c | -0.1 | -21.7 | 587.4, 565.8 |
| tt_1v20_27c | -1.1 | -9.7 | 511.6, 503.0 |
| ff_1v26_m5c | -1.9 | -7.8 | 494.7, 488.9 |

The sign-off runs of the `pi` bench (extracted samplers as the load) gave the following. The figures before the change at ss and -5 C come from a run on the unchanged schematic, and the others from the datasheet's results table, the clean-clone CI run of the drawn pair.

| run | figure | before | after |
|---|---|---|---|
| ss_1v14_105c at -5 C | min_pulse_ps | 344.43 | 392.81 |
| | inl_deg | 5.30 | 5.91 |
| | dnl_deg | 5.56 | 5.58 |
| | codes | 64 | 64 |
| | skew_data_edge_ps | -0.006 | 0.003 |
| | skew_half_ps | 1.59 | 1.99 |
| | skew_half_max_ps | 11.95 | 11.97 |
| | delay_code0_ps | 722.45 | 720.26 |
| | current_ma | 2.5005 | 2.4913 |
| ss_1v14_105c | min_pulse_ps | 380.7 | 412.90 |
| | inl_deg | 5.1 | 4.53 |
| | skew_half_ps | 1.054 | 0.904 |
| tt_1v20_27c | min_pulse_ps | 486.8 | 493.73 |
| | inl_deg | 2.1 | 2.06 |
| | skew_half_ps | 0.2754 | 0.228 |
| ff_1v26_m5c | min_pulse_ps | 491.3 | 486.09 |
| | inl_deg | 5.5 | 5.54 |
| | skew_half_ps | 0.1314 | 0.171 |

Codes stayed at 64 and the data-to-edge skew under 0.02 ps in every run. At ff the shortest pulse is now a high pulse, and the median high time of `DLCK` is 489.0 ps.
The median low time of `DLCK` at ss and -5 C went from 397.8 to 422.3 ps and its median high time from 604.4 to 578.7 ps. The shortest pulse gained 48 ps, more than the median. In both runs it is a low pulse of `ELCK` at the first code step (19.8 ns).

The figures of the sampler clocks move by a few tenths of a degree or picosecond, although the sampler branch and XA's load are unchanged. Stage 1's gate-drain coupling into XA, now that LA1 carries less load, is the likely cause, and it was not separated further.

There is a cost at the slow corners. The delay from a `DSCK` rise to the next `DLCK` rise now depends more on the code, because the lower trip points see more of XA's code-dependent shape through LA1. Read from the bench's waveforms over the last two periods of each step, it spans 119.9 to 131.4 ps at ss and -5 C (120.0 to 123.2 ps before) and 121.9 to 130.2 ps at ss_1v14_105c, while at tt it stays within 78.6 to 80.3 ps and at ff within 57.5 to 59.3 ps. No row holds this spacing. It moves the retimer's capture of D0 and E0 against the sampler's decision by up to 10 ps at ss, where the setup into `DLCK` is about 485 ps.

The `retimer` bench clocks the retimer, the four `demux5` and `div5` from its own CMOS drivers and holds no interpolator, so it can't see this change. Its runs gave the figures of the results table again: 0 retimed bit errors at ff_1v26_m5c and ss_1v14_105c, a hold margin from the retimer to `demux5` of 75.33 ps at ff and 200.82 ps at ss, and 101.05 and 273.03 ps into the word flip-flops. Only the lane puts the interpolator's `DLCK` on the retimer.

## State

Attempt 3 is in the schematic. The row `pi_shortest_pulse_cold_slow` is met (392.8 ps), so its entry in `signoff/pending` can be removed. The case at ss_1v14_105c_rcbcs can't be a row, because sign-off takes res and cap only from a corner, and `make crossed` was not rerun for it after this change. The lane was not rerun either, so the effect on the eye and on the sampler-to-retimer transfer is not known yet.
