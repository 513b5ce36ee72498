# Interpolator bench: one continuous sweep and the crossing runs

The `pi` bench used to split its sweep into three decks of about 200 ns, each with its own 100 ns wait and, after the first, three steps of warm-up before its own steps. It now steps both interpolators through all 64 codes in one deck after a single wait, and adds four short runs through the quadrant crossings for the logic clock pulses (`doc/notes/bench-time.md` describes both). This note compares the two forms.

The two forms differ in the state that each code starts from. In the chunked sweep a chunk's first code follows 100 ns at a steady code, while in the continuous sweep every code follows the codes before it, 4 ns each. The nodes that lag a ramp of codes (the tail and source nodes of a branch whose weight has just come back, see `doc/notes/pi-code-settling.md`) are therefore in a slightly different place. The sampler trims and `CAL`, now held through their route instead of their buffers, move nothing that we can see: at tt, ss and ss with -5 C the continuous sweep's figures match the 376 ns one-run deck of commit a767b6b, in which every bit was buffered, within 0.015 degree of INL, 0.07 ps of mean half skew and 0.2 ps of shortest pulse.

## Crossing runs

The crossing runs start from an operating point with VBN held at the value that the sweep reached at the end of the code before the crossing. The first version read them from 4 ns on and printed 376.8 ps at ss and 362.6 ps at ss with -5 C, but every one of those short pulses, and a sampler clock low time of 294 ps at all four crossings, fell between 4 and 7 ns into the run. Read from 7 ns on, the same runs gave 414 to 420 ps and 390 to 406 ps, longer than the sweep's. Those first nanoseconds are the run's own start-up from a DC state, which the product never sees, so the runs now hold the code before for 9 ns and are read from its last period.

## Figures

All runs are `signoff sim signoff/kudra.toml pi --corner C` (at -5 C with `--at temp=-5` in the old runs, and as the `at` run of row `pi_shortest_pulse_cold_slow` in the new ones), on the schematic netlists with the extracted sampler pair. The chunked figures are from the runs of commit a767b6b in `doc/notes/bench-time.md`, which the clean-clone CI run of commit 6b2ec95 repeated to the digits it printed. The sampler clock low time and the lag were not printed by the chunked bench; the design review (row H6) read them from the chunked sweep's waveforms in the clean-clone CI run of commit 63bb169. The continuous sweep's figures are from commit c145595 at tt and 9c6b306 at ss, and the same runs at commit fbf48d5 repeated them to the last digit. The crossing runs' figures are from commit fbf48d5.

| Figure | tt chunked | tt continuous | ss chunked | ss continuous | ss -5 C chunked | ss -5 C continuous |
|---|---|---|---|---|---|---|
| `codes` | 64 | 64 | 64 | 64 | 64 | 64 |
| `inl_deg` | 2.233 | 2.274 | 4.921 | 4.900 | 6.818 | 6.811 |
| `dnl_deg` | 2.110 | 2.032 | 4.670 | 4.760 | 8.100 | 8.100 |
| `skew_data_edge_ps` | -0.024 | -0.000 | -0.006 | -0.031 | 0.022 | -0.023 |
| `skew_data_edge_max_ps` | 2.09 | 1.65 | 5.94 | 5.94 | 11.95 | 11.95 |
| `skew_half_ps` | 0.219 | 0.201 | 0.915 | 0.969 | 2.046 | 2.053 |
| `skew_half_max_ps` | 1.67 | 1.29 | 7.45 | 7.45 | 15.38 | 13.66 |
| `wrap_error_ps` | 1.93 | 2.04 | 4.97 | 5.12 | 9.66 | 6.50 |
| shortest logic clock pulse, sweep (ps) | 495.76 | 495.68 | 394.73 | 403.53 | 352.06 | 363.54 |
| shortest logic clock pulse, crossing runs (ps) | | 495.46 | | 414.22 | | 390.84 |
| shortest sampler clock low time, sweep (ps) | 474 | 473.7 | 312 | 325.0 | 254 | 273.1 |
| shortest sampler clock low time, crossing runs (ps) | | 474.64 | | 348.33 | | 318.66 |
| longest DSCK to DLCK lag, sweep (ps) | 79 to 80 | 80.3 | 119 to 143 | 139.9 | 117 to 152 | 147.1 |
| longest DSCK to DLCK lag, crossing runs (ps) | | 79.70 | | 130.65 | | 134.52 |

The linearity and the skews agree within the tolerances that `doc/notes/bench-time.md` used for them before (0.05 degree on INL, 0.5 ps on a worst case), except the DNL at tt and ss (0.08 and 0.09 degree), the mean half skew at ss (0.05 ps), the worst data-to-edge skew at tt (0.44 ps less), the worst half skew at tt and at ss with -5 C (0.38 and 1.72 ps less) and the wrap error at ss with -5 C (3.2 ps less). All of these but the mean half skew come from a single code or edge, and every one of them is within 0.01 of the one-run deck of commit a767b6b, so they follow the history of the codes and not the held bits. The mean data-to-edge skew of the continuous sweep is -2e-6 ps at tt: both interpolators step through the same codes in the same history, so over a whole turn the mean of `t_esck(c) - t_dsck(c)` sums the same delay steps and cancels. The worst case, 1.65 ps, is the one that says how far the two instances differ.

The pulses differ most. The continuous sweep gives 8.8 ps more than the chunked one at ss and 11.5 ps more at ss with -5 C, and its shortest sampler clock low time is 13 and 19 ps longer. The crossing runs, which hold the code before for 9 ns from the sweep's VBN and then cross, give longer pulses and low times still, and shorter lags. The three differ only in where the slow nodes stand when the crossing comes, and we can't yet say which of these histories the product's loop, which moves at most one code every 10 ns core cycle, comes closest to. So where they differ, the worst is the figure: the shortest logic clock pulse is 394.7 ps at ss and 352.1 ps at ss with -5 C, the shortest sampler clock low time 312 ps and 254 ps, and the longest lag 143 ps and 152 ps, all from the chunked sweep. The pulses and the lags meet their rows (350 ps and 160 ps). The low time does not: the stated precharge time is 470 ps, the drawn comparator's need at ss, and the first cut's converter gives 473.7 ps at tt but 325.0 ps at ss in the continuous sweep (312 ps in the chunked one), so `pi_sampler_clock_low` stands in `signoff/pending` at ss until the converter's second cut. The `pi` bench itself prints the worst of its own sweep and crossing runs, which is the sweep's at ss and at ss with -5 C. At tt the crossing runs give a pulse 0.2 ps shorter than the sweep's, and the chunked sweep's is 0.3 ps longer, so all three agree there.

Where in the clock period the register edges fall moves the pulse by more than any of this (349.2 to 394.0 ps over four phases at ss with -5 C, `doc/notes/pi-bias-drivers.md`). The crossing runs still step at one phase, so that spread stays in `signoff/pending` (`pi_pulse_code_phase`).
