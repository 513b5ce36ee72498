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


## Results

Every figure in this section comes from one clean-clone `.ci/run` of commit 6b2ec95 on the 8-core machine, with an empty HOME, unless it names another run. The commits after it changed these documents, `signoff/pending` and the plots taken from that run, and wrote the lock detector's balance test as plain arithmetic. On that last change the logic bench, lint and the flow were run again (same case output, every flow row met, 10,511 cells, `doc/notes/flow-runtime.md`), but the clean-clone CI run was not repeated. That run builds the netlists, the layout and the extraction from source, runs `make test`, and runs `signoff run` on `signoff/kudra.toml` and `signoff/sampler_pair.toml` side by side. Both sampler pairs are the extracted layout (`layout/sampler_pair.tcl`) in every bench that holds a sampler, and every other block is its xschem schematic netlist with estimated wire loads and the kit's junction areas. Rows marked "model" are estimates of the statistical model, built from block simulations of the same bench at the same corner. `signoff/sampler_pair.toml` ended SIGNOFF PASS after 2317 s. On `signoff/kudra.toml` all 52 rows passed. Every item that is not met, or not built yet, stands in `signoff/pending`, and CI prints the list.

Every bench judges its block at the slice's own operating point. The sampler, aperture and retimer decks feed the pair from `rx_term` and `ctle` on `bias` with `CAL` asserted, the pi bench biases the interpolators from `bias`, and every trim, interpolator weight and `CAL` bit reaches the slice through a kit `sg13g2_buf_1` behind an estimated route (`bench/control_bit.sp`). The lane, model and pi benches each run the block simulations that they read, and nothing is shared between benches.

The lane starts itself as the product would: at each corner the `kudra_logic` RTL runs its whole start-up in Icarus around the model (calibration of the four samplers through `CAL`, lock, PRBS check), and the transistor lane then gets the trims and codes that the logic found. Those trims are 0 at every corner, because the samplers in the lane have no mismatch and their offsets are under one trim step. Mismatch is judged in the `sampler` bench and carried through the lane by `make lane-mismatch` (below).

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Bench, from |
|---|---|---|---|---|---|
| PRBS7 bit errors (data, and 90 edge bits between equal data bits) | 0 | 0 | 0 | 0 | lane, schematic with the extracted pair |
| PRBS7 bits compared after the 40-bit preamble | 170 | 170 | 170 | at least 127 | lane |
| Launch into a matched 100 ohm load (mVppd) | 200 | 200 | 200 | at most 200 | lane |
| Eye height at the sampler input, at the sampling instants (mV) | 176.9 | 188.7 | 161.1 | at least 50 at ss | lane |
| Energy of the slice, clock buffers and divider included (pJ/bit) | 4.22 | 3.59 | 4.87 | at most 14 at tt | lane |
| Data and edge code found by the logic on the model | 60, 11 | 51, 2 | 6, 21 | | lane, RTL on the model |
| Noise-free model eye height / width against the transistor eye (%) | 1.43 / 0.36 | 1.26 / 0.25 | 1.23 / 0.08 | at most 20 | lane |
| Edge votes two codes below / above the model's lock (early/late) | 11/0, 0/20 | 11/0, 0/20 | 11/0, 0/20 | early below, late above | lane |
| Data sampling clock against the model's instant (ps) | 0.9 | 2.0 | 1.9 | at most 7.8 | lane |
| Sampling margin with one trim step of residual on every comparator (UI) | 0.302 | 0.287 | 0.295 | at least 0.15 | model |
| Sensitivity, lowest launch with 0.15 UI of margin (mVppd) | 23 | 26 | 26 | | model |
| Edge offset chosen by the model (codes) | 15 | 15 | 15 | | model |
| Both-edge detector: lock shift under the falling-edge jitter, and its margin (UI) | 0.019, 0.303 | 0.022, 0.283 | 0.016, 0.294 | | model |
| Front-end noise at the sampler (mV rms) | 0.37 | 0.42 | 0.35 | | model (`.noise` of the schematic) |
| Aperture after the data / edge clock, pair at the CTLE's output (ps) | 65.2 / 66.5 | 94.5 / 98.2 | 43.3 / 43.4 | | model bench's aperture deck, extracted pair |
| Mean trim step, data / edge comparator, no mismatch (mV) | 3.86 / 3.91 | 4.00 / 4.06 | 3.80 / 3.81 | | model bench's sampler deck, extracted pair |
| Channel loss at 1 GHz, pads excluded (dB) | 5.05 | 5.05 | 5.05 | at least 5 | model |
| Sampler offset after trim, worst of 10 mismatch samples (mV) | 4.28 | 6.18 (stretch missed) | 4.48 | at most 12 (stretch 6) | sampler, extracted pair |
| Trim reach above / below the untrimmed offset, least of 10 samples (mV) | 233.1 / 231.4 | 240.8 / 239.0 | 228.6 / 226.8 | at least 45 | sampler |
| Largest trim step within two codes of the chosen code, worst of 10 samples (mV) | 5.77 | 7.11 | 6.29 | | sampler |
| Interpolator codes over one period | 64 | 64 | 64 | 64 | pi, schematic with the extracted pair as the load |
| Interpolator INL, worst of both instances and phases (deg) | 2.23 | 4.92 | 5.22 | at most 18 | pi |
| Shortest logic clock pulse across a quadrant crossing (ps) | 495.8 | 394.7 (352.1 at -5 C) | 485.6 | at least 350 | pi |
| Data-to-edge and half skew (ps) | -0.02, 0.22 | -0.01, 0.91 | -0.02, 0.13 | at most 7.5 | pi |
| Coupling time constant (ns) | 322.5 | 360.6 | 238.2 | at least 140 at tt, 100 | rx_term |
| Far-end rejection with CAL asserted (dB) | 26.2 | 22.9 | 29.7 | at least 20 | rx_term |
| Retimed bit errors, 1 mV and large sampler input | 0 | 0 | 0 | 0 | retimer, schematic with the extracted pair |
| Setup into DLCK, worst node (ps) | 558 | 320 | 625 | | retimer |
| Hold margin into demux5: retimer, and word flip-flops in the lane's load (ps) | 129.1, 170.8 | 200.9, 276.0 | 73.9, 99.7 | at least 0 | retimer |
| Word bit errors | 0 | 0 | 0 | 0 | demux |
| Word change after CLK200 rises (ns) | 2.87 to 2.91 | 2.80 to 2.86 | 2.91 to 2.94 | 1.5 to 3.5 | demux |

The model assumes the specification's jitter, stated once for the model, the logic bench and these documents: every falling edge is late by a delay drawn uniformly from 0 to 0.1 UI (never early, as a laser's turn-off makes it), and every edge also carries 0.01 UI rms of Gaussian random jitter. It adds the front end's noise from a `.noise` run, the interpolator delays and INL from the same bench's `pi` sweep, one trim step of residual offset on every comparator at the worst of the 16 sign combinations, and the dither and lag of the product loop tracking +200 and -200 ppm on the model. The sensitivity is the lowest launch amplitude at which that margin is still 0.15 UI. A rate from the model is an estimate, and the lane's 170 transistor bits prove no low error rate. `doc/design.md` describes the method.

The logic bench runs 79 cases in Icarus with no failure in the same run, four at a time, each in its own process: start-up to lock and a clean PRBS check on the model's tables of all three corners, and released at eight offsets across a `CLK200` period; tracking at +200 and -200 ppm; calibration with mismatch offsets from the `sampler` runs, with the `CAL` leak at ss (1010 at 0, +200 and -200 ppm, and PRBS7), with forced trims written during the sweep, and where calibration can't succeed (flagged on every corner's table); every start-up time-out; a loss of lock in service and its reacquisition, forced codes released in service at 0 and +-200 ppm, and LOCK without the PRBS7 check; the PRBS checker and the register map, with no torn count reads and out-of-range writes refused; the falling-edge jitter case; and the eye scan on every corner's table at both frequency offsets, with a stop at every cycle of a point, the far end removed and registers written during a point, empty settings and a point at -32 codes. Calibration turns both interpolators through a whole period at each trim, so a 1010 far end at +-200 ppm leaves the trims where they are without it, and start-up takes 11169 core cycles (112 us), 9432 of them in calibration. Under 0.1 UIpp of falling-edge jitter our lock code moves by less than 0.001 code, while a reference detector that votes on both edges (in the testbench only) moves by 0.44 code. No output of `kudra_logic` is unknown after reset. In the same run the logic synthesises to 10,470 cells and 1,192 flip-flops and goes through the kit's stock OpenROAD flow (`flow/run.tcl`) on three threads: it routes with no violation and no antenna violation, with the 10 ns core clock, the 5 ns word clock and a 5 % derate, and the slack is 0.792 ns for setup and 0.325 ns for hold at the slow corner and 1.668 and 0.103 ns at the fast corner. The register bus is timed against a generated clock on the `clk_core` port that its host uses. The cell count is still about twice the Verification budget's aim of 6,000, which stands in `signoff/pending`. The four planted faults each fail their check in the same run: the coupling capacitors drawn small fail the coupling time constant at every corner (60.7 ns at ff against 100 ns), the CTLE degeneration capacitor multiplied fails the sampling margin (0.086, 0.086 and 0.075 UI at tt, ss and ff against 0.15 UI), the detector voting on both edges fails the logic bench with 4 failures (the jitter case and three eye-scan tracking cases) (`signoff/kudra.toml`), and a trim gate bar wired to the wrong bit line in the layout fails LVS (`signoff/sampler_pair.toml`).

With two fixed mismatch samples at tt, `make lane-mismatch` finds each comparator's trim in the transistor lane by the logic's rule and then carries PRBS7 with those trims: trims 0, 2, 1, 2 and 3, 0, 2, 2 (D0, E0, D1, E1), 0 errors over 170 bits in each sample (commit a767b6b, outside CI, `doc/datasheet.md` has the details).

The data and edge comparators of one half, each with its StrongARM, latch, trim DAC and the buffers of its trim bits, are drawn in Magic as the cell `sampler_pair` and instanced for both halves. In the same run the cell covers 1412.8 um², and sign-off's DRC and LVS pass with no error (`signoff/sampler_pair.toml`, SIGNOFF PASS), with the 30 mismatch samples of its offset row at most 6.18 mV (ss). The planted layout fault, a weight-2 trim gate bar wired to the T[0] line, fails LVS. `doc/design.md` compares the drawn pair with its schematic, and `doc/notes/sampler-pair-layout.md` and `doc/notes/sampler-precharge.md` describe the failures met while drawing it.

![Drawn sampler pair](doc/plots/sampler_pair_layout.png)

The channel ladder has 5.05 dB of differential loss at 1 GHz, pads excluded, and its ngspice pulse response agrees with the inverse FFT of its scikit-rf S21 within 0.03 % of the peak (`tclsh bench/channel_check.tcl`, run on its own, since no row reads it).

The transistor eye at tt with the half-0 and half-1 data sampling instants marked, and the statistical eye and bathtub of the model at tt, come from the same run (its `lane` and `model` benches at tt). `make lane` now draws all three at a corner, the model's plots with the tracking spread.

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
| `make logic` | runs the logic bench in Icarus (`tclsh tb/logic.tcl all`), which sign-off also runs as its `logic` bench. Each case runs in its own child process and folder, at most `KUDRA_LOGIC_JOBS` at a time (4 by default) and more than one only while the machine has spare cores (`doc/notes/spare-cores.md`). |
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

Wall times from the clean-clone `.ci/run` of commit 6b2ec95 on the 8-core machine, with everything running side by side: `signoff/kudra.toml` with six benches at once, `signoff/sampler_pair.toml` with two mismatch samples at once, and `make test` beside them (`doc/notes/ci-core-split.md`). Each ngspice run has one thread, and the lane, model and pi benches run two of theirs at once, so the machine was oversubscribed while they ran and their times are longer than on a quiet machine. Times are measured from each run folder's first and last file, so they can include time that a run waited in signoff's queue. `make run-times` now measures from the birth of each run's log (`doc/notes/run-times.md`).

| Bench | tt_1v20_27c (s) | ss_1v14_105c (s) | ff_1v26_m5c (s) | What runs |
|---|---|---|---|---|
| lane | 1816 | 1659 | 1878 | block simulations, model, logic start-up, transistor lane |
| lane deck (s a simulated bit) | 2.28 | 1.91 | 2.35 | 254 UI of transient, extracted samplers |
| model | 1263 | 1217 | 1311 | block simulations, logic start-up and tracking, statistical eye and sensitivity |
| model, longest block simulation (the pi sweep) | 1195 | 1136 | 1239 | pi sweep, aperture, sampler, front end, two at a time |
| pi | 1024 | 916 (704 at -5 C) | 1059 | all 64 codes of both interpolators, three decks two at a time |
| sampler in `kudra`, one mismatch sample (mean, longest of 10) | 111, 121 | 97, 108 | 114, 155 | calibration search and thresholds, extracted pair |
| sampler in `sampler_pair`, one mismatch sample (mean, longest of 10) | 217, 242 | 107, 145 | 131, 235 | the same deck |
| retimer | 447 | 257 | 297 | |
| demux | 153 | 147 | 146 | |
| rx_term | 3 | 4 | 4 | |
| logic | 470 | | | 79 cases in Icarus, four at a time, no corner |
| flow | 672 | | | the kit's stock OpenROAD flow, three threads, no corner |

The corner phase of `signoff run signoff/kudra.toml`, with the flow and the logic bench beside its end, took 3630 s, and its faults then ran for 1932 s, the model bench rerun under the CTLE fault taking two corners at once and the third after them. `signoff run signoff/sampler_pair.toml` took 2317 s (DRC, LVS, extraction, its 30 mismatch samples and the layout fault), and `make test` 167 s beside them (82 s for its Python tests on one quiet core). The whole `.ci/run` took 5589 s and ended green, with SIGNOFF PASS on both configurations, far over the 30 minutes aimed at, and the miss stands in `signoff/pending`. The longest chain is the slice's corner phase, set by the lane benches, and then the model bench rerun at every corner under the CTLE fault. The flow and the logic bench start only once every corner run has started, while the lane benches still run, so in CI they took 672 s and 470 s against their allowances of 400 s and 300 s. On their own they take 336 s on three threads and 242 s with four cases at once (commit 6b2ec95).

`doc/notes/bench-time.md` and `doc/notes/sampler-deck-time.md` give the CPU time of each run on a quieter machine against the allowances of the plan's Verification budget, and the cuts that were tried. Every cut that would have met an allowance moved a figure, so the figures were kept and the misses stand in `signoff/pending`.
