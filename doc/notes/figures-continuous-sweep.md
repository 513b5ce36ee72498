# Figures after the continuous sweep

With the continuous sweep, the lane bench printing the model's rows and the model bench at ss alone, we ran the `pi` bench at tt and ss (and ss with -5 C, the `at` run of `pi_shortest_pulse_cold_slow`), the `lane` bench at tt and the `model` bench at ss, each with `signoff sim signoff/kudra.toml BENCH --corner C` on the schematic netlists with the extracted sampler pair. This note lists every figure that moved by more than 10 % against the clean-clone CI run of commit 6b2ec95, with both values and the reason. Everything else that both runs print moved by less, apart from the `pi` bench's worst single-code figures (the worst data-to-edge and half skews and the wrap error), which moved by 11 to 33 % at tt and at ss with -5 C for the reason given below for the instant. `doc/notes/pi-continuous-sweep.md` compares every `pi` figure, and `doc/notes/bench-time.md` the run times.

| Figure | Corner | Commit 6b2ec95 | Now | Run and commit |
|---|---|---|---|---|
| `pi.skew_data_edge_ps` | tt_1v20_27c | -0.02 ps | -0.000002 ps | `pi`, c145595 and fbf48d5 |
| `pi.skew_data_edge_ps` | ss_1v14_105c | -0.01 ps | -0.031 ps | `pi`, 9c6b306 and fbf48d5 |
| `lane.instant_error_abs_ps` | tt_1v20_27c | 0.9 ps | 0.4 ps | `lane`, 023f468 |
| `lane.width_error_pct` | tt_1v20_27c | 0.36 % | 0.31 % | `lane`, 023f468 |
| lane deck, CPU s a simulated bit | tt_1v20_27c | 1.54 (commit a767b6b) | 3.21 | `lane`, 023f468 |

The mean data-to-edge skew is the mean over a whole turn of the edge clock's delay less the data clock's, 16 codes apart. In the continuous sweep both interpolators step through the same codes with the same history, so the mean sums the same delay steps twice with opposite signs and cancels to well under a femtosecond at tt. The chunked sweep took the two instances' codes from chunks that started from different states, which left 0.02 ps. At ss the two instances differ a little more and the mean is -0.031 ps. Both are far inside the 7.5 ps of `pi_data_edge_skew`. The worst case, 1.65 ps at tt and 5.94 ps at ss, moved by 0.44 ps and 0 ps.

The sampling instant of the transistor lane is compared with the model's instant at the lock code, which the model takes from the sweep's delay of that code. The continuous sweep moves single codes' delays by up to about 1 ps at tt against the chunked sweep, and the difference of two such instants moved from 0.9 to 0.4 ps, against a limit of 7.8 ps. The width agreement (model eye 473.6 ps, transistor eye 475.1 ps) moved by 0.05 % of the width, about 0.2 ps, for the same reason.

The lane deck took twice its former time a bit. Held trims, `CAL` and still code bits cut its device count, but the eight cores carried a load average of 6 to 8 throughout, and on the `pi` sweep that alone doubled the cost of a simulated nanosecond (`doc/notes/bench-time.md`).

## What did not move

The lane at tt compared 170 bits with no error, with an eye of 176.84 mV (176.9 before) and 4.222 pJ/bit (4.22), and the data and edge codes that the logic found on the model are the same (60 and 11). The model's rows, now printed by the lane at tt, are a margin of 0.3027 UI (0.3022 from the model bench before), a sensitivity of 23 mVppd (23), and the stated jitter, error rate and channel loss. The model bench at ss gives a margin of 0.2877 UI (0.2868) and 26 mVppd (26), both at commit fbf48d5, and under the CTLE fault 0.085 UI (0.086). The `pi` bench gives an INL of 2.27 and 4.90 degrees at tt and ss (2.23 and 4.92), a shortest logic clock pulse of 495.5 and 403.5 ps (495.8 and 394.7) and a mean half skew of 0.20 and 0.97 ps (0.22 and 0.91).
