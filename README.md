# Kudra

Kudra is the 2 GBd NRZ receive slice for the retiming chip of an optical module, in IHP SG13G2 1.2 V CMOS. It takes the limiting amplifier's output from two pads after the module's flex, trace and package, equalizes it with one CTLE stage, samples it at half rate with four StrongARM latches, and delivers 10 data bits and 10 edge bits at 200 MHz to the logic, which builds the 20-bit word at 100 MHz and closes the clock and data recovery loop.

Its phase detector votes on rising data edges only. Jitter that the far laser puts on its falling edges therefore cannot pull the sampling phase.

```
 bench source ─ RLGC channel ─ pad ┐                                  ┌─ DATA[9:0] ┐
 (200 mVppd, 60 ps)   (5 dB @1 GHz) 200 fF                              │  EDGE[9:0] │
                                   rx_term ─ ctle ─┬─ sampler_pair 0 ─┤            ├─ logic (SystemVerilog, 100 MHz)
                                                   └─ sampler_pair 1 ─┘ retimer,  │   rising-edge CDR,
                                                        ▲  ▲             demux5 ×4  │   slew limiter, decode
 bench CKI/CKQ (1 GHz) ─ clk_receiver ─ pi (data) ──────┘  │   div5 ─ CLK200 ──────┘
                                       pi (edge) ──────────┘
```

The bench clocks `CKI`, `CKIB`, `CKQ` and `CKQB` are 1 GHz quadrature, rail to rail, `CKQ` a quarter period (250 ps) after `CKI`, `CKIB` and `CKQB` their complements.


## Results

Every figure in this section comes from one clean-clone `.ci/run` of commit 6293105 on the 8-core machine, with an empty HOME, unless it names another run. Its figures are the same as those of the earlier run of commit 17a2152, to the printed digit, except for the demux bench's own hold margin, since the retimer and demux decks were only made cheaper in between (`doc/notes/retimer-demux-time.md`). That run builds the netlists, the layout and the extraction from source, runs `make test`, and runs `signoff run` on `signoff/kudra.toml` and `signoff/sampler_pair.toml` side by side. Both sampler pairs are the extracted layout (`layout/sampler_pair.tcl`) in every bench that holds a sampler, and every other block is its xschem schematic netlist with estimated wire loads and the kit's junction areas. Rows marked "model" are estimates of the statistical model, built from block simulations of the same bench at the same corner. `signoff/sampler_pair.toml` ended SIGNOFF PASS after 479 s, and `signoff/kudra.toml` ended SIGNOFF OPEN after 4419 s: every row was met except the sampler clocks' low time at ss, and every planted fault was caught except the CTLE's, and both stand in `signoff/pending`. The run as a whole still exited 1, because the CTLE fault stopped the `model` bench before it printed its CPU seconds, so the run-time table could not be read. Since commit 834f1a7 a bench that stops prints its CPU line first. Every item that is not met, or not built yet, stands in `signoff/pending`, and CI prints the list. The later clean-clone run of commit dce76ea, which changed only documents, gave every figure of the datasheet's results table to the printed digit (compared by writing that table again from its values) and exited 0: `signoff/sampler_pair.toml` ended SIGNOFF PASS after 199 s, and `signoff/kudra.toml` SIGNOFF OPEN after 2171 s on the same two open items.

Every block bench clocks its block as the product does. The sampler and aperture benches drive the pair through pi's own `sck_driver` stages at exactly the stated precharge time of 470 ps of low time, and the retimer and demux benches drive their blocks through `sck_driver` and `lck_driver` with each logic clock exactly 160 ps behind its sampler clock. Both values are stated once, with their reasons, in `bench/clock_limits.sp`, and each deck checks them at the block's pins within 2 ps in the same run. The `pi` bench holds the product's own clocks to them over every code. The lag is met at every corner, and the low time at tt and ff, but at ss the first cut's converter gives the comparators only 325.0 ps, which stands in `signoff/pending` until the converter's second cut. The drawn comparator does need that 470 ps at ss, because at 450 ps it no longer decides at the ends of its trim range (`doc/notes/sampler-precharge-time.md`). At the stated lag the retimer's first capture had no hold margin at ff, so a delay stage now stands ahead of each first capture (`doc/notes/retimer-first-capture-hold.md`).

Every measured sampler decision follows one of a stated sign, since the latch keeps its last state, and each threshold is found by successive approximation inside one transient of about 210 clock cycles. Clocked continuously, a trim step is 6 to 8 mV, where the first decision after an operating point, which the earlier bench took, gave about 4 mV. The offsets after trim are therefore larger than in the earlier runs but within the specification's 12 mV, the 6 mV stretch row is missed at every corner, and the model's residual of one step on every comparator raises its sensitivity (`doc/notes/sampler-product-clock-figures.md`, `doc/notes/figures-product-clocks.md`). The trim reach is taken at codes 31 and -31, because code -63 lies past what the CTLE delivers at ss.

The lane starts itself as the product would: at each corner the `kudra_logic` RTL runs its whole start-up in Icarus around the model (calibration of the four samplers through `CAL`, lock, PRBS check), and the transistor lane then gets the trims and codes that the logic found. Those trims are 0 at every corner, because the samplers in the lane have no mismatch and their offsets are under one trim step. Mismatch is judged in the `sampler` bench and carried through the lane by `make lane-mismatch` (below). The lane bench also prints the model's locked rows from its own block simulations, and the `model` bench runs at ss alone for the project's row that the CTLE fault reruns.

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Bench, from |
|---|---|---|---|---|---|
| PRBS7 bit errors (data, and edge bits between equal data bits) | 0 | 0 | 0 | 0 | lane, schematic with the extracted pair |
| PRBS7 bits compared after the 40-bit preamble | 170 | 170 | 170 | at least 127 | lane |
| Launch into a matched 100 ohm load (mVppd) | 200 | 200 | 200 | at most 200 | lane |
| Eye height at the sampler input, at the sampling instants (mV) | 176.9 | 188.7 | 160.9 | at least 50 at ss | lane |
| Energy of the slice, clock buffers and divider included (pJ/bit) | 4.23 | 3.59 | 4.86 | at most 14 at tt | lane |
| Data and edge code found by the logic on the model | 60, 11 | 50, 1 | 5, 20 |  | lane, RTL on the model |
| Noise-free model eye height / width against the transistor eye (%) | 1.39 / 0.32 | 1.31 / 0.47 | 1.31 / 0.13 | at most 20 | lane |
| Edge votes mostly early two codes below and mostly late two codes above the model's lock | yes | yes | yes | yes | lane |
| Data sampling clock against the model's instant (ps) | 0.3 | 0.4 | 2.0 | at most 7.8 | lane |
| Sampling margin with one trim step of residual on every comparator (UI) | 0.289 | 0.273 | 0.282 | at least 0.15 | model, in the lane bench |
| Sensitivity, lowest launch with 0.15 UI of margin (mVppd) | 37 | 45 | 41 |  | model, in the lane bench |
| Sampling margin of the `model` bench (UI) |  | 0.273 |  | at least 0.15 at ss | model |
| Channel loss at 1 GHz, pads excluded (dB) | 5.05 | 5.05 | 5.05 | at least 5 | model |
| Aperture after the data / edge clock, pair at the CTLE's output (ps) | 71.8 / 73.6 | 103.7 / 106.4 | 49.1 / 49.7 |  | lane bench's aperture deck, extracted pair |
| Mean trim step, data / edge comparator, no mismatch (mV) | 6.75 / 6.76 | 7.77 / 7.82 | 6.44 / 6.41 |  | lane bench's sampler deck, extracted pair |
| Sampler offset after trim, worst of 10 mismatch samples (mV) | 9.28 (stretch missed) | 7.10 (stretch missed) | 8.95 (stretch missed) | at most 12 (stretch 6) | sampler, extracted pair |
| Trim reach at code 31 / -31 from the untrimmed offset, least of 10 samples (mV) | 200.2 / 197.9 | 225.5 / 214.8 | 190.1 / 189.7 | at least 45 | sampler |
| Largest trim step within two codes of the chosen code, worst of 10 samples (mV) | 9.23 | 9.69 | 8.98 |  | sampler |
| Comparator hysteresis, largest of 10 samples (mV) | 0.84 | 0.69 | 1.14 |  | sampler |
| Interpolator codes over one period | 64 | 64 | 64 | 64 | pi, schematic with the extracted pair as the load |
| Interpolator INL, worst of both instances and phases (deg) | 2.27 | 4.90 | 5.26 | at most 18 | pi |
| Shortest logic clock pulse across a quadrant crossing (ps) | 495.5 | 403.5 (363.5 at -5 C) | 485.1 | at least 350 | pi |
| Shortest low time of the sampler clocks over every code (ps) | 473.7 | 325.0 (pending) | 491.5 | at least 470 | pi |
| Longest lag from DSCK to DLCK over every code (ps) | 80.3 | 139.9 | 59.5 | at most 160 | pi |
| Data-to-edge and half skew (ps) | -0.00, 0.20 | -0.03, 0.97 | -0.02, 0.10 | at most 7.5 | pi |
| Coupling time constant (ns) | 322.5 | 360.6 | 238.2 | at least 140 at tt, 100 | rx_term |
| Far-end rejection with CAL asserted (dB) | 26.2 | 22.9 | 29.7 | at least 20 | rx_term |
| Retimed bit errors, 1 mV and large sampler input | 0 | 0 | 0 | 0 | retimer, schematic with the extracted pair |
| Hold margin from the sampler outputs into the retimer's first capture (ps) | 145.1 | 285.5 | 63.4 | at least 0 | retimer |
| Hold margin into demux5: retimer, and word flip-flops in the lane's load (ps) | 128.4, 169.3 | 200.5, 272.1 | 95.3, 120.0 | at least 0 | retimer |
| Word bit errors | 0 | 0 | 0 | 0 | demux |
| Word change after CLK200 rises (ns) | 2.86 to 2.90 | 2.80 to 2.86 | 2.90 to 2.93 | 1.5 to 3.5 | demux |

The model assumes the specification's jitter, stated once for the model, the logic bench and these documents: every falling edge is late by a delay drawn uniformly from 0 to 0.1 UI (never early, as a laser's turn-off makes it), and every edge also carries 0.01 UI rms of Gaussian random jitter. It adds the front end's noise from a `.noise` run, the interpolator delays and INL from the same bench's `pi` sweep, one trim step of residual offset on every comparator at the worst of the 16 sign combinations, and the dither and lag of the product loop tracking +200 and -200 ppm on the model. The sensitivity is the lowest launch amplitude at which that margin is still 0.15 UI. A rate from the model is an estimate, and the lane's 170 transistor bits prove no low error rate. `doc/design.md` describes the method.

The logic bench runs 79 cases in Icarus with no failure, at least three at once and more while cores are free, each in its own process: start-up to lock and a clean PRBS check on the model's tables of all three corners, and released at eight offsets across a `CLK200` period; tracking at +200 and -200 ppm; calibration with mismatch offsets from the `sampler` runs, with the `CAL` leak at ss (1010 at 0, +200 and -200 ppm, and PRBS7), with forced trims written during the sweep, and where calibration can't succeed (flagged on every corner's table); every start-up time-out; a loss of lock in service and its reacquisition, forced codes released in service at 0 and +-200 ppm, and LOCK without the PRBS7 check; the PRBS checker and the register map, with no torn count reads and out-of-range writes refused; the falling-edge jitter case; and the eye scan on every corner's table at both frequency offsets, with a stop at every cycle of a point, the far end removed and registers written during a point, empty settings and a point at -32 codes. Calibration turns both interpolators through a whole period at each trim, so a 1010 far end at +-200 ppm leaves the trims where they are without it, and start-up takes 11169 core cycles (112 us), 9432 of them in calibration. Under 0.1 UIpp of falling-edge jitter our lock code moves by less than 0.001 code, while a reference detector that votes on both edges (in the testbench only) moves by 0.44 code. No output of `kudra_logic` is unknown after reset. The logic synthesises to about 10,500 cells and 1,192 flip-flops (10,511 in the flow run of commit 7d15f53) and goes through the kit's stock OpenROAD flow (`flow/run.tcl`) on four threads: it routes with no violation and no antenna violation, with the 10 ns core clock, the 5 ns word clock and a 5 % derate, and the slack is 0.629 ns for setup and 0.323 ns for hold at the slow corner and 1.700 and 0.102 ns at the fast corner. The register bus is timed against a generated clock on the `clk_core` port that its host uses. The cell count is still about twice the Verification budget's aim of 6,000, which stands in `signoff/pending`. In the same run three of the four planted faults failed their check: the coupling capacitors drawn small failed the coupling time constant at every corner (60.7 ns at ff against 100 ns), the detector voting on both edges failed the logic bench with 4 failures (the jitter case and three eye-scan tracking cases), and a trim gate bar wired to the wrong bit line in the layout failed LVS (`signoff/sampler_pair.toml`). The CTLE degeneration capacitor multiplied is not caught any more. With it the CTLE outputs settle over tens of nanoseconds, so the sampler deck, which now takes every decision in one transient, finds no deciding input at codes 31 and -31 at ss and stops, and the `model` bench then has no margin to fail. It stands in `signoff/pending` (`doc/notes/ctle-fault-sampler-deck.md`).

With two fixed mismatch samples at tt, `make lane-mismatch` finds each comparator's trim in the transistor lane by the logic's rule and then carries PRBS7 with those trims: trims 0, 2, 1, 2 and 3, 0, 2, 2 (D0, E0, D1, E1), 0 errors over 170 bits in each sample (commit a767b6b, outside CI, `doc/datasheet.md` has the details).

The data and edge comparators of one half, each with its StrongARM, latch, trim DAC and the buffers of its trim bits, are drawn in Magic as the cell `sampler_pair` and instanced for both halves. In the same run the cell covers 1412.8 um², and sign-off's DRC and LVS pass with no error (`signoff/sampler_pair.toml`, SIGNOFF PASS), with its nominal offset row (no mismatch, every corner) at most 8.66 mV. The specification's offset and trim rows with their 30 mismatch samples run once, on the same extracted netlist, in the slice's configuration. The planted layout fault, a weight-2 trim gate bar wired to the T[0] line, fails LVS. `doc/design.md` compares the drawn pair with its schematic, and `doc/notes/sampler-pair-layout.md` and `doc/notes/sampler-precharge.md` describe the failures met while drawing it.

![Drawn sampler pair](doc/plots/sampler_pair_layout.png)

The channel ladder has 5.05 dB of differential loss at 1 GHz, pads excluded, and its ngspice pulse response agrees with the inverse FFT of its scikit-rf S21 within 0.03 % of the peak (`tclsh bench/channel_check.tcl`, run on its own, since no row reads it).

The transistor eye at tt with the half-0 and half-1 data sampling instants marked, and the statistical eye and bathtub of the model at tt with the tracking spread, come from the same run (its `lane` bench at tt, which `make lane` runs).

![Transistor eye at tt](doc/plots/lane_eye_tt_1v20_27c.png)

![Statistical eye at tt](doc/plots/stat_eye_tt_1v20_27c.png)

![Bathtub at tt](doc/plots/bathtub_tt_1v20_27c.png)

The datasheet (`doc/datasheet.md`) gives the ports, registers, start-up, eye scan and the full results table of the same run.

## Running it

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models, xschem, Magic, Icarus Verilog 13, Tcl 8.6, GNU Make, Python 3.11, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must be installed under `$PDK_ROOT/ihp-sg13g2`. The Python packages (NumPy, SciPy, scikit-rf, Matplotlib, pytest) are installed into `.venv` from `model/requirements.txt` by the Makefile. Every package named in the specification is served by the registry, so no substitute is used.

| Command | What it does |
|---|---|
| `make test` | runs the Python tests (`pytest model/tests`) and the lint and synthesis check of the logic. This is the test command. |
| `make check` | runs `.ci/run`: the tests, and `signoff run` on every configuration in `signoff/` side by side, with core shares taken from `nproc` (`doc/notes/ci-core-split.md`). It ends with the wall and CPU seconds of every bench run and of the whole run. |
| `make run-times` | prints the wall and CPU seconds of every bench run that the last sign-off runs left in `build/signoff` (`bench/run_times.tcl`, `doc/notes/run-times.md`). |
| `make logic` | runs the logic bench in Icarus (`tclsh tb/logic.tcl all`), which sign-off also runs as its `logic` bench. Each case runs in its own child process and folder, at most `KUDRA_LOGIC_JOBS` at a time (4 by default), at least three even on a busy machine and more only while it has spare cores (`doc/notes/spare-cores.md`). |
| `make lane` | builds the netlists and runs the lane bench at typical (`CORNER=...` for another corner). It prints the figures of the transistor lane and the model's rows from the same block simulations, and writes the transistor eye and the statistical eye and bathtub with the tracking spread (`stat_eye_<corner>`, `bathtub_<corner>`). |
| `make model` | runs the model bench at ss_1v14_105c, its one corner: the block simulations, the product start-up and tracking on the model, and the statistical eye. It prints the sampling margin and writes the same two plots for that corner. |
| `make lane-mismatch` | runs the lane at tt with two fixed mismatch samples, outside CI: in one ngspice run a sample finds its four trims by the logic's rule with `CAL` asserted, then carries PRBS7 with them (`bench/lane_mismatch.tcl`, results in `build/lane_mismatch`). |
| `make crossed` | runs the short block benches at the crossed corners, outside CI (`doc/notes/crossed-corners.md`). |
| `make layout` | draws the sampler pair with Magic (`layout/sampler_pair.tcl`) into `build/layout/sampler_pair.gds`. |
| `make extract` | extracts the drawn pair through `signoff extract` and merges its parallel fingers (`layout/merge_parallel.tcl`) into `build/extracted/sampler_pair.merged.spice`, the netlist that every bench simulates. |
| `make layout-plot` | draws `doc/plots/sampler_pair_layout.png` from the GDS with KLayout. |
| `make pair-compare` | runs the sampler and aperture benches on the extracted pair and on its schematic at every corner (`VIEW=`, `CORNER=` to narrow it) and writes `build/pair_compare/table.md`. |
| `make flow` | takes `kudra_logic` through the kit's stock OpenROAD flow (`flow/run.tcl`, `flow/config.mk`, `flow/constraint.sdc`) into `build/flow`, times the routed design at the slow and the fast corner, and prints the figures that sign-off reads as its `flow` bench (`KUDRA_FLOW_JOBS` threads, 3 by default). |
| `make eyescan` | runs the logic's eye scan on the model's table of each corner in Icarus and draws `doc/plots/eye_scan_<corner>.png`. |
| `make training` | runs the start-up on the model's table at tt with a trace and draws `doc/plots/training_tt_1v20_27c.png`. |
| `make datasheet-table` | writes the results table of `doc/datasheet.md` from a finished sign-off run (`RESULTS=` its `build/signoff` folder, `RUN_NAME=` the words that name the run). |

`signoff` judges every row of `signoff/kudra.toml` against the specification's locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Run time

Wall and CPU seconds of every bench run of the clean-clone `.ci/run` of commit dce76ea on the 8-core machine, read from the run folders as `bench/run_times.tcl` reads them (`.ci/run` prints that table at its end). Both configurations ran side by side beside `make test`, with core shares taken from `nproc`: eight runs of the slice at once, two of the drawn pair, and inside a bench more ngspice runs only onto idle cores, except the logic bench, which keeps at least three cases going (`doc/notes/ci-core-split.md`, `doc/notes/spare-cores.md`, `doc/notes/logic-bench-parallel.md`). Wall time runs from the birth of a run's log to its last file, and CPU seconds are the ngspice process's own for a deck, and a command bench's own with every child it waited for (`doc/notes/run-times.md`). Every ngspice run has one thread. With every core busy a simulated nanosecond costs about twice the CPU of a quiet machine, so these CPU seconds are higher than the same runs on their own.

| Configuration | Bench | Corner | Runs | Longest wall (s) | CPU (s) |
|---|---|---|---|---|---|
| kudra | demux | ff_1v26_m5c | 1 | 84 | 82 |
| kudra | demux | ss_1v14_105c | 1 | 77 | 78 |
| kudra | demux | tt_1v20_27c | 1 | 87 | 87 |
| kudra | flow | tt_1v20_27c | 1 | 594 | 1072 |
| kudra | lane | ff_1v26_m5c | 1 | 1571 | 1357 |
| kudra | lane | ss_1v14_105c | 1 | 1356 | 1152 |
| kudra | lane | tt_1v20_27c | 1 | 1432 | 1229 |
| kudra | logic | tt_1v20_27c | 1 | 423 | 880 |
| kudra | model | ss_1v14_105c | 1 | 443 | 663 |
| kudra | pi | ff_1v26_m5c | 1 | 788 | 637 |
| kudra | pi | ss_1v14_105c | 1 | 688 | 518 |
| kudra | pi | ss_1v14_105c_temp_-5 | 1 | 400 | 450 |
| kudra | pi | tt_1v20_27c | 1 | 727 | 573 |
| kudra | retimer | ff_1v26_m5c | 1 | 354 | 354 |
| kudra | retimer | ss_1v14_105c | 1 | 296 | 296 |
| kudra | retimer | tt_1v20_27c | 1 | 344 | 317 |
| kudra | rx_term | ff_1v26_m5c | 1 | 3 | 2 |
| kudra | rx_term | ff_1v26_m5c_temp_105_vdd_1.14 | 1 | 1 | 2 |
| kudra | rx_term | ss_1v14_105c | 1 | 2 | 2 |
| kudra | rx_term | tt_1v20_27c | 1 | 2 | 2 |
| kudra | sampler | ff_1v26_m5c | 10 | 80 | 736 |
| kudra | sampler | ss_1v14_105c | 10 | 76 | 669 |
| kudra | sampler | tt_1v20_27c | 10 | 97 | 672 |
| kudra | logic (fault bbpd_both_edges) | tt_1v20_27c | 1 | 148 | 844 |
| kudra | model (fault ctle_degeneration_cap_multiplier) | ss_1v14_105c | 1 | 393 | 599 |
| kudra | rx_term (fault coupling_cap_small) | ff_1v26_m5c | 1 | 2 | 2 |
| kudra | rx_term (fault coupling_cap_small) | ss_1v14_105c | 1 | 3 | 2 |
| kudra | rx_term (fault coupling_cap_small) | tt_1v20_27c | 1 | 3 | 2 |
| sampler_pair | sampler | ff_1v26_m5c | 1 | 87 | 70 |
| sampler_pair | sampler | ss_1v14_105c | 1 | 95 | 64 |
| sampler_pair | sampler | tt_1v20_27c | 1 | 97 | 66 |

The runs above add up to 13,477 CPU s. The whole run took 2199 s and 13,766 CPU s, still over the 30 minutes that the Verification budget aims at (`ci_wall_time` in `signoff/pending`), and within its about 15,000 CPU s. The sign-off of the slice took 2171 s: 1771 s for its rows, whose longest run was the lane at ff (1571 s), then 400 s for the faults, whose longest run was the `model` bench that the CTLE fault reran at ss. `make test` took 244 s beside it. The same benches took about half the CPU seconds of the clean-clone run of commit 6293105 (4469 s and 28,693 CPU s), with the same figures. The cause of the difference was not measured. Against the Verification budget's allowances, the crossing runs (67 to 79 CPU s), a sampler mismatch sample (64 to 80), the demux bench (78 to 87) and `make test` are within them, and the sweep, the lane deck, the retimer bench, the logic bench and the flow are over (`bench_time_allowances` in `signoff/pending`). The attempts to cut each run, kept or not, are in `doc/notes/bench-time.md` (the sweep), `doc/notes/sampler-deck-time.md` (a mismatch sample) and `doc/notes/retimer-demux-time.md`.
