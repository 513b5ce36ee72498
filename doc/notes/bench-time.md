# Bench run time against the verification budget

We timed the block simulations of the `model` bench, the `pi` sweep, the lane deck and the retimer and demux benches, and tried the cuts that the `pi` sweep offers. A cut was kept only if every printed figure stayed within the tolerance given below. None of the missed allowances could be met that way, so the times stand and the figures are unchanged.

## Runs

Every run is `signoff sim signoff/kudra.toml BENCH --corner C -j 1`, with the schematic netlists and the extracted sampler pair. The times in the table are from commit a767b6b, before any change, and every change was run again the same way. The model bench ran with `KUDRA_SPICE_JOBS=4`, the lane bench with 2 and the `pi` bench with 1. CPU time is the user time of each ngspice process (one thread), taken by `/usr/bin/time` around it. Wall time is the bench's own printed time where it has one (`blocks_seconds`, `lane_sim_seconds`, `sim_seconds`), else that of the whole `signoff sim`.

The machine was shared with other work throughout. One 20 ns deck of the `pi` sweep took 28.7 s of CPU early in the session and 42.4 s an hour later, and the same lane deck took 392 s in one run and 494 s in the next. CPU times therefore compare closely only between runs made side by side.

| Run | Corner | CPU (s) | Wall (s) | Allowance |
|---|---|---|---|---|
| `pi` sweep, three chunks (229, 244, 250 s) | tt_1v20_27c | 723 | 251 | 200 CPU s |
| `pi` sweep, three chunks (225, 231, 236 s) | ss_1v14_105c | 692 | 320 | 200 CPU s |
| `pi` bench, three chunks one at a time (196, 216, 256 s) | ss_1v14_105c at -5 C | 668 | 672 | 200 CPU s |
| aperture deck | tt_1v20_27c | 157 | 158 | |
| aperture deck | ss_1v14_105c | 153 | 202 | |
| sampler deck, no mismatch | tt_1v20_27c | 91 | 92 | 30 s for one mismatch sample |
| sampler deck, no mismatch | ss_1v14_105c | 85 | 118 | |
| front-end AC, noise and `rx_term` decks | tt_1v20_27c | 3.2 | 3.3 | |
| block simulations of the model bench | tt_1v20_27c | 973 | 251 | 400 CPU s |
| block simulations of the model bench | ss_1v14_105c | 932 | 320 | 400 CPU s |
| whole model bench | tt_1v20_27c | 1035 | 297 | |
| whole model bench | ss_1v14_105c | 982 | 357 | |
| lane deck, 254.1 simulated bits | tt_1v20_27c | 392 (1.54 a bit) | 392 | 1.2 CPU s a bit |
| whole lane bench | tt_1v20_27c | 1435 | 931 | |
| retimer bench | tt_1v20_27c | 147 | 147 | 120 s |
| demux bench | tt_1v20_27c | 86 | 87 | 120 s |

Only the demux bench is within its allowance. The sampler deck was timed without mismatch inside the model bench. One mismatch sample of the `sampler` bench runs the same deck and was not run here.

## Where the sweep's time goes

Each of the three chunks simulates 192 to 204 ns: the 100 ns wait for the bias cell's filter, three warm-up steps in the second and third, and 23 own steps of four 1 ns periods. The whole sweep simulates 600 ns, of which 300 ns is waiting. A simulated nanosecond costs about 1.2 CPU s at tt. An ngspice `rusage` on a 20 ns piece showed 76 time points a nanosecond, 3.7 Newton iterations a point and 87 % of the time in device evaluation. The deck holds about 870 transistors, 260 of them in the 65 control-bit buffers.

## What was tried and not kept

**One run with one wait.** The whole sweep as one 376 ns deck took 471 CPU s at tt, 396 s at ss and 388 s at ss and -5 C (the last beside a run of the chunks, 668 s). That is 35 to 42 % less CPU, in about the wall time of the chunks run two at a time. The codes of the first chunk came out within 0.08 ps of the chunked run, which is the solver's own spread between two decks of different length. The later codes moved by up to 0.96 ps at tt and 3.8 ps at ss, because each later chunk starts from a steady state at its first code after 100 ns, where the long sweep arrives with its history of stepping codes. The shortest logic clock pulse, which depends on that history at the quadrant crossings of data codes 33 and 49, moved the most.

| Figure | Tolerance | tt_1v20_27c | ss_1v14_105c | ss_1v14_105c at -5 C |
|---|---|---|---|---|
| `inl_deg` | 0.05 degree | 2.233 to 2.275 | 4.921 to 4.898 | 6.818 to 6.826 |
| `dnl_deg` | 0.05 degree | 2.110 to 2.032 | 4.670 to 4.760 | 8.100 to 8.100 |
| `skew_data_edge_ps` | 0.05 ps | -0.024 to -0.000 | -0.006 to -0.031 | 0.022 to -0.023 |
| `skew_data_edge_max_ps` | 0.5 ps | 2.09 to 1.65 | 5.94 to 5.94 | 11.95 to 11.95 |
| `skew_half_ps` | 0.05 ps | 0.219 to 0.198 | 0.915 to 0.977 | 2.046 to 1.982 |
| `skew_half_max_ps` | 0.5 ps | 1.67 to 1.29 | 7.45 to 7.45 | 15.38 to 13.66 |
| `min_pulse_ps` | 0.5 ps | 495.76 to 495.68 | 394.73 to 403.72 | 352.06 to 363.54 |
| `wrap_error_ps` | 0.5 ps | 1.93 to 2.04 | 4.97 to 5.12 | 9.66 to 6.50 |
| model `margin_ui` | 0.002 UI | 0.3019 to 0.3035 | 0.2870 to 0.2889 | |
| model `both_edge_margin_ui` | 0.002 UI | 0.3029 to 0.3051 | 0.2836 to 0.2862 | |
| model `sensitivity_mvppd` | none | 23 to 23 | 26 to 26 | |

The linearity takes 0.05 degree (0.14 ps, under a hundredth of a code) and the mean skews 0.05 ps, since each is an average over many codes. The worst cases come from single edges and take 0.5 ps. The model margins take 0.002 UI, about a tenth of what one trim step of residual costs, and the sensitivity no change at its 1 mVppd resolution. The shortest pulse moved by 9.0 ps at ss and 11.5 ps at ss and -5 C, the worst half skew by 1.7 ps and the wrap error by 3.2 ps at ss and -5 C, and the DNL, the mean half skew at ss and the both-edge margins by more than their tolerances. The one-run sweep was therefore not kept. Its shortest pulses are also longer, so it would show 11.5 ps more margin on `pi_shortest_pulse_cold_slow` (352.06 ps against 350 ps), and that pulse is one the chunked sweep did find.

**Fewer periods a code.** In the waveforms of the chunked run at tt, the second clock rise after a code change is still 1.5 to 7 ps from the settled delay, and the third and fourth rises still differ by up to 0.8 ps. Three periods a code would measure the second and third rises, so every code would move. It was not run.

**A shorter wait.** In the first chunk at tt and at ss, every clock's delay still moves by 0.04 ps between 90 and 100 ns, with a time constant near 22 ns. A shorter wait would leave more of the start-up kick in the first codes. It was not run.

**A longer time-step limit.** The one-run deck at tt with a 40 ps limit instead of 20 ps took 465 CPU s against 471 s, since it rejected more steps, and moved `inl_deg` from 2.28 to 2.81 and the half skew by 0.54 ps. With a 10 ps limit it took 702 s and gave `inl_deg` 2.13, `skew_half_ps` 0.002 instead of 0.198 and per-code delays up to 1.2 ps apart from the 20 ps run. So the sweep's figures at tt still carry about 1 ps of time-step error on single codes and 0.2 ps on the mean half skew. Neither limit was kept.

## What was kept

The `pi` deck now saves only the clocks and the supply current. A chunk now peaks at 87 MB. Without the `save` ngspice kept every node, about 2 MB a simulated nanosecond on an 8 ns piece, so roughly 400 MB more a chunk. The model bench gave the same figures to the last digit at tt_1v20_27c and ss_1v14_105c. The saving in time is within the machine's spread.

The lane, lane-mismatch and model benches share one procedure for the product start-up at the edge offset the model chooses, and the lane and lane-mismatch benches one for the edge-code bracket. The lane bench at tt_1v20_27c printed the same figures as before.

## What would cut more

Both changes are to decks that other benches also run, and both were measured but not made.

- The model and lane benches read only `aperture_ps` and `aperture_edge_ps` from the aperture deck. Of its 157 s at tt, the thresholds of a change took 32 s and the clock-to-output runs 31 s. An option that ends the deck after the aperture would save about 63 s at each corner of both benches.
- They read only the untrimmed thresholds and the mean trim step from the sampler deck, which need the calibration, the two ends of the range and the threshold at code 0 (55 of its 119 transient runs at tt). The thresholds near the calibrated code, for the largest step, take 64 runs, about 50 s at tt.

With both, the block simulations at tt would come to about 860 CPU s, still more than twice their 400 s, because the sweep alone is over three times its own allowance.
