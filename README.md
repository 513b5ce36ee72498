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

Every block of the data path is a transistor-level leaf cell drawn in xschem (`xschem/`). `spice/kudra_afe.sp` wires them, `spice/kudra_clocks.sp` holds the clock receiver and both interpolators, and `spice/channel.sp` holds the bench's channel and package. The logic is in `rtl/`, its testbenches in `tb/`, and the Python model and waveform measurements in `model/kudra/`.

## Results

Since the last finished clean-clone run, every bench judges its block at the slice's own operating point. The lane, model and pi benches each run the block simulations that they read, and nothing is shared between benches. The sampler, aperture and retimer decks feed the pair from `rx_term` and `ctle` on `bias` with `CAL` asserted, the pi bench biases the interpolators from `bias`, and every trim, interpolator weight and `CAL` bit reaches the slice through a kit `sg13g2_buf_1` behind an estimated route (`bench/control_bit.sp`). With that driver the heavy trim lines dipped during each decision and the trim ran backwards at code 32, so each magnitude bit now drives its gates through a kit buffer inside the drawn pair (`doc/notes/sampler-trim-line-drive.md`). The model puts every comparator one trim step off zero at the worst of the 16 sign combinations and prints the sensitivity, and `make lane-mismatch` carries PRBS7 through non-zero trims on transistors.

These changes were run bench by bench, one corner at a time, on this tree or the branch that made them, and then in one clean-clone `.ci/run` of commit 59a7740, which differs from this tree in documents, tests and the pending list, a renamed procedure of `bench/pi.tcl` and one netlist writer shared by the benches outside sign-off, and had not finished when this was written (its model benches had, with 40 to 43 minutes each, and its Python tests took 2720 s with 6 failures in the retimer stand-in tests, two of which stay as listed misses). What those runs gave:

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Run |
|---|---|---|---|---|---|
| Sampling margin with one trim step of residual on every comparator (UI) | 0.302 | 0.287 | 0.293 | at least 0.15 | clean-clone `.ci/run` of commit 59a7740 (`model` bench, unfinished run), model |
| Sensitivity: lowest launch with 0.15 UI of margin (mVppd) | 23 | 26 | 26 | | the same run, model |
| Sampler offset after trim, first 5 of 10 mismatch samples (mV) | 4.28 | | | at most 12 | the same run (`sampler` bench), extracted pair |
| Interpolator INL (deg) | 2.23 | 4.92 | 5.21 | at most 18 | `signoff sim ... pi`, schematic with the extracted pair |
| Shortest logic clock pulse (ps) | 495.8 | 394.7 (352.1 at -5 C) | 485.6 | at least 350 | the same runs |
| Half skew (ps) | 0.22 | 0.91 | 0.13 | at most 7.5 | the same runs |
| Lane: errors over bits, eye height (mV), energy (pJ/bit) | 0 / 170, 176.9, 4.22 | 0 / 170, 188.7, 3.59 | 0 / 170, 161.1, 4.87 | 0, 50 at ss, 14 at tt | the clean-clone run of commit 59a7740 (`lane` bench), schematic with the extracted pair |
| Lane: vote bracket held, model height error (%), lane deck (s a simulated bit) | yes, 1.43, 4.55 | yes, 1.26, 4.30 | yes, 1.23, 4.45 | bracket held, at most 20 % | the same run |
| Lane with mismatch, seeds 1 and 2: trims (D0 E0 D1 E1), errors over bits | 0 2 1 2, 0 / 170; 3 0 2 2, 0 / 170 | | | | `make lane-mismatch` on commit a767b6b, schematic with the extracted pair |

`doc/notes/model-trim-residual.md`, `doc/notes/pi-bias-drivers.md`, `doc/notes/lane-mismatch.md` and `doc/notes/sampler-trim-line-drive.md` give the runs and what moved. The tables below still come from the clean-clone CI run of the drawn pair, before these changes and before the eye scan and the flow, and they name the benches as they were then. That run was exit 0. The run after it, on the commit that added the eye scan and the flow, failed on a Python test that crashed ngspice with an empty HOME and on the flow's report reader, both mended since, and its routed logic missed setup at the slow corner by 0.130 ns, which stands in `signoff/pending`.

Every figure in the tables below comes from one `.ci/run` of the tree of the drawn pair in a fresh clone, which runs `signoff run` on `signoff/kudra.toml` and `signoff/sampler_pair.toml`. Both sampler pairs are the extracted layout (`layout/sampler_pair.tcl`) in every bench that holds a sampler. Every other block is its xschem schematic netlist with estimated wire loads and the kit's junction areas. Rows marked "model" are estimates of the statistical model, built from block simulations of the same run.

The lane starts itself as the product would: at each corner the `kudra_logic` RTL runs its whole start-up in Icarus around the model (calibration of the four samplers through `CAL`, lock, PRBS check), and the transistor lane then gets the trims and codes that the logic found. Those trims are 0 at every corner, because the extracted samplers in the lane have no mismatch and their offsets are under one trim step. Mismatch is judged in the `sampler` bench and in `make lane-mismatch`.

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors (data, and 90 edge bits between equal data bits) | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared after the 40-bit preamble | 170 | 170 | 170 | at least 127 | lane |
| Order of the PRBS received (linear complexity) | 7 | 7 | 7 | at least 7 | lane |
| Launch into a matched 100 ohm load (mVppd) | 200 | 200 | 200 | at most 200 | lane |
| Eye height at the sampler input, at the sampling instants (mV) | 176.9 | 188.7 | 161.1 | at least 50 at ss | lane |
| Energy of the slice, clock buffers and divider included (pJ/bit) | 4.22 | 3.59 | 4.86 | at most 14 at tt | lane |
| Codes and trims found by the logic on the model (data, edge; D0 E0 D1 E1) | 61, 11; 0 0 0 0 | 51, 2; 0 0 0 0 | 5, 20; 0 0 0 0 | | lane |
| Noise-free model eye height against the transistor eye (%) | 1.4 | 1.3 | 1.3 | at most 20 | lane and model |
| Noise-free model eye width against the transistor eye (%) | 0.2 | 0.3 | 0.1 | at most 20 | lane and model |
| Edge votes two codes below / above the model's lock (early/late) | 11/0, 0/20 | 11/0, 0/20 | 11/0, 0/20 | early below, late above | lane |
| Data sampling clock against the model's instant (ps) | 0.1 | 0.6 | 1.0 | at most 7.8 | lane |
| Sampling margin at lock to the 1e-12 eye edge (UI) | 0.305 | 0.308 | 0.316 | at least 0.15 | model |
| Edge offset chosen by the model (codes) | 14 | 15 | 15 | | model |
| Both-edge detector: lock shift under the falling-edge jitter, and its margin (UI) | 0.023, 0.307 | 0.025, 0.304 | 0.018, 0.309 | | model |
| Front-end noise at the sampler (mV rms) | 0.37 | 0.42 | 0.35 | | model |
| Channel loss at 1 GHz, pads excluded (dB) | 5.05 | 5.05 | 5.05 | at least 5 | model |
| Sampler offset after trim, extracted pair, worst of 10 mismatch samples (mV) | 5.35 | 3.36 | 6.28 (stretch missed) | at most 12 (stretch 6) | sampler |
| Trim reach above / below the untrimmed offset, extracted pair, least of 10 samples (mV) | 261 / 268 | 186 / 190 | 350 / 359 | at least 45 | sampler |
| Interpolator codes over one period | 64 | 64 | 64 | 64 | pi |
| Interpolator INL, worst of both instances and phases (deg) | 2.1 | 5.1 | 5.5 | at most 18 | pi |
| Shortest logic clock pulse across a quadrant crossing (ps) | 487 | 381 | 491 | at least 350 | pi |
| Data-to-edge and half skew (ps) | 0.0, 0.3 | 0.0, 1.1 | 0.0, 0.1 | at most 7.5 | pi |
| Coupling time constant (ns) | 322 | 361 | 238 | at least 140 at tt, 100 | rx_term |
| Far-end rejection with CAL asserted (dB) | 26.2 | 22.9 | 29.7 | at least 20 | rx_term |
| Retimed bit errors, 1 mV and large sampler input | 0 | 0 | 0 | 0 | retimer |
| Hold margin into demux5: retimer, and word flip-flops in the lane's load (ps) | 128, 170 | 201, 273 | 75, 101 | at least 0 | retimer |
| Word change after CLK200 rises (ns) | 2.87 to 2.91 | 2.80 to 2.86 | 2.91 to 2.94 | 1.5 to 3.5 | demux |

The model assumes the specification's jitter, stated once for the model, the logic bench and these documents: every falling edge is late by a delay drawn uniformly from 0 to 0.1 UI (never early, as a laser's turn-off makes it), and every edge also carries 0.01 UI rms of Gaussian random jitter. It adds the front end's noise from a `.noise` run, the interpolator delays and INL from the `pi` bench, the residual offsets that the product calibration leaves on the model, and the dither and lag of the product loop tracking +200 and -200 ppm on the model. A rate from the model is an estimate, and the lane's 170 transistor bits prove no low error rate. `doc/design.md` describes the method.

The shortest logic clock pulse across a quadrant crossing is 392.8 ps at ss, 1.14 V and -5 C (row `pi_shortest_pulse_cold_slow`), and 367.8 ps at ss with best-case passives, which sign-off can't hold as a row (`make crossed`, `doc/notes/crossed-corners.md`). Both missed the 350 ps before the third attempt on the interpolator's converter (`doc/notes/pi-duty-crossed.md`).

The logic bench runs 57 cases in Icarus with no failure: start-up to lock and a clean PRBS check on the model's tables of all three corners, tracking at +200 and -200 ppm, calibration with mismatch offsets from the `sampler` runs, with the `CAL` leak at ss (1010 and PRBS7), and where calibration can't succeed (flagged on every corner's table), every start-up time-out, the PRBS checker, the register map, the falling-edge jitter case, and the eye scan on every corner's table (its opening against the model's statistical eye, a threshold beyond the signal, +200 ppm, and the link back in service with no PRBS error). Under the stated jitter our lock code moves by less than 0.001 code, while a reference detector that votes on both edges (in the testbench only) moves by 0.44 code. No output of `kudra_logic` is unknown after reset. The four planted faults each fail their check in the same CI run: a coupling capacitor drawn small, a CTLE degeneration capacitor multiplied and a detector voting on both edges (`signoff/kudra.toml`), and a trim gate bar wired to the wrong bit line in the layout, which LVS catches (`signoff/sampler_pair.toml`).

### Drawn sampler pair

The data and edge comparators of one half, each with its StrongARM, latch and trim DAC, are drawn in Magic as the cell `sampler_pair` (1120 um², 37.3 by 30.1 um) and instanced for both halves. Sign-off's DRC and LVS pass with no error, and the extraction holds 359 fF of wiring capacitance (`signoff run signoff/sampler_pair.toml`, SIGNOFF PASS in the same CI run). The planted layout fault, a weight-2 trim gate bar wired to the T[0] line, is caught by LVS. The table compares the extracted pair with the schematic that LVS compares it to (the schematic no longer holds estimated wire loads). Offsets and reach are from 10 mismatch samples. Aperture and clock-to-output come from the aperture deck without mismatch.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| Aperture after the data / edge clock (ps) | 51.7 / 50.5 | **67.1 / 71.1** | 61.0 / 59.4 | **87.8 / 89.7** | 41.6 / 40.5 | **55.6 / 55.9** |
| Clock to output at 1 mV beyond the threshold (ps) | 328 | **393** | 433 | **585** | 236 | **295** |
| Offset after trim, worst of 10 samples (mV) | 2.84 | **5.35** | 2.39 | **3.36** | 3.81 | **6.28** |
| Trim reach above / below, least of 10 samples (mV) | 241 / 233 | 261 / **268** | 171 / 167 | 186 / **190** | 326 / 302 | 350 / **359** |
| Wiring capacitance (fF) | none | 359 | | | | |
| Area (um²) | | 1120 | | | | |

Figures in bold moved by more than 10 % against the schematic. The extracted figures come from the clean-clone CI run of this tree (the aperture deck inside its lane bench, and the mismatch bench of `signoff/sampler_pair.toml`). The schematic figures come from `signoff sim signoff/sampler_pair.toml sampler|aperture --schematic` on the same tree (`make pair-compare VIEW=schematic` runs the same).

The extracted pair decides later than its schematic. The integrating nodes carry about 23 fF of wiring each and the tail about 40 fF, where the schematic's estimates had 2 fF, so the aperture moves 15 to 27 ps later and the 1 mV clock-to-output grows by 20 to 35 %. The lane's timing takes both from the same extracted pair, and the lane still has no error at any corner. The trim reach grows by 8 to 19 %, because the trim units now pull against larger integrating-node capacitance. The offset after trim is bounded by one trim step, since calibration keeps the first code whose threshold is above zero. Its worst case over 10 samples therefore moves with where each sample's threshold falls inside a step, and the larger steps of the drawn pair (4.4 against 3.9 mV at tt) add to that. It stays within half the specification's 12 mV at every corner. At ff it is 6.3 mV, so the 6 mV stretch row is missed there. `doc/design.md` describes the layout, and `doc/notes/sampler-pair-layout.md` and `doc/notes/sampler-precharge.md` the failures met while drawing it.

![Drawn sampler pair](doc/plots/sampler_pair_layout.png)

The channel ladder has 5.05 dB of differential loss at 1 GHz, pads excluded, and its ngspice pulse response agrees with the inverse FFT of its scikit-rf S21 within 0.03 % of the peak (`tclsh bench/channel_check.tcl`, run on its own, since no row reads it).

The transistor eye at tt from the same run (`doc/plots/lane_eye_tt_1v20_27c.png`, which `make lane` writes), with the half-0 and half-1 data sampling instants marked, and the statistical eye and bathtub of the model bench at tt from that run (`make model` writes them):

![Transistor eye at tt](doc/plots/lane_eye_tt_1v20_27c.png)

![Statistical eye at tt](doc/plots/stat_eye_tt_1v20_27c.png)

![Bathtub at tt](doc/plots/bathtub_tt_1v20_27c.png)

The eye scan, the OpenROAD flow and the datasheet (`doc/datasheet.md`) are built. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Running it

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models, xschem, Magic, Icarus Verilog 13, Tcl 8.6, GNU Make, Python 3.11, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must be installed under `$PDK_ROOT/ihp-sg13g2`. The Python packages (NumPy, SciPy, scikit-rf, Matplotlib, pytest) are installed into `.venv` from `model/requirements.txt` by the Makefile. Every package named in the specification is served by the registry, so no substitute is used.

| Command | What it does |
|---|---|
| `make test` | runs the Python tests (`pytest model/tests`) and the lint and synthesis check of the logic. This is the test command. |
| `make check` | runs `.ci/run`: the tests, and `signoff run` on every configuration in `signoff/` side by side. |
| `make logic` | runs the logic bench in Icarus (`tclsh tb/logic.tcl all`), which sign-off also runs as its `logic` bench. |
| `make lane` | builds the netlists and runs the lane bench at typical (`CORNER=...` for another corner). It prints the figures and writes the transistor eye, and the statistical eye and bathtub without the tracking spread (`stat_eye_lane_*`, `bathtub_lane_*`). |
| `make model` | runs the model bench at typical (`CORNER=...` for another corner): the block simulations, the product start-up and tracking on the model, and the statistical eye. It prints the sampling margin and writes the statistical eye and bathtub plots. |
| `make lane-mismatch` | runs the lane at tt with two fixed mismatch samples, outside CI: in one ngspice run a sample finds its four trims by the logic's rule with `CAL` asserted, then carries PRBS7 with them (`bench/lane_mismatch.tcl`, results in `build/lane_mismatch`). |
| `make crossed` | runs the short block benches at the crossed corners, outside CI (`doc/notes/crossed-corners.md`). |
| `make layout` | draws the sampler pair with Magic (`layout/sampler_pair.tcl`) into `build/layout/sampler_pair.gds`. |
| `make extract` | extracts the drawn pair through `signoff extract` and merges its parallel fingers (`layout/merge_parallel.tcl`) into `build/extracted/sampler_pair.merged.spice`, the netlist that every bench simulates. |
| `make layout-plot` | draws `doc/plots/sampler_pair_layout.png` from the GDS with KLayout. |
| `make pair-compare` | runs the sampler and aperture benches on the extracted pair and on its schematic at every corner (`VIEW=`, `CORNER=` to narrow it) and writes `build/pair_compare/table.md`. |
| `make flow` | takes `kudra_logic` through the kit's stock OpenROAD flow (`flow/run.tcl`, `flow/config.mk`, `flow/constraint.sdc`) into `build/flow`, times the routed design at the slow and the fast corner, and prints the figures that sign-off reads as its `flow` bench (`KUDRA_FLOW_JOBS` threads, 2 by default). |
| `make eyescan` | runs the logic's eye scan on the model's table of each corner in Icarus and draws `doc/plots/eye_scan_<corner>.png`. |
| `make training` | runs the start-up on the model's table at tt with a trace and draws `doc/plots/training_tt_1v20_27c.png`. |
| `make datasheet-table` | writes the results table of `doc/datasheet.md` from a finished sign-off run (`RESULTS=` its `build/signoff` folder, `RUN_NAME=` the words that name the run). |

`signoff` judges every row of `signoff/kudra.toml` against the specification's locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Run time

The clean-clone run of commit 59a7740, the benches of this tree, had not finished when this was written. In it the model bench took 2396, 2260 and 2552 s at tt, ss and ff, of which its block simulations took 2270, 2087 and 2399 s, and the Python tests took 2720 s, while other work shared the machine. The table below is from the earlier run of the drawn pair.

Wall times from the last `.ci/run` in a fresh clone on the 8-core machine (exit 0, the run of the drawn pair), with everything running side by side: `signoff/kudra.toml` on six cores, `signoff/sampler_pair.toml` on two, and the Python tests at low priority. Each ngspice run has one thread, and the lane and model benches run their block simulations (front-end AC and noise, `rx_term`, `pi`, aperture and sampler) in parallel, each in its own folder. Times are measured from each run folder's first and last file.

| Bench | tt_1v20_27c (s) | ss_1v14_105c (s) | ff_1v26_m5c (s) | What runs |
|---|---|---|---|---|
| lane | 1225 | 1128 | 1377 | block simulations, model, logic start-up, transistor lane |
| lane deck (s a simulated bit) | 2.45 | 2.25 | 2.90 | 254 UI of transient, extracted samplers |
| model | 623 | 574 | 656 | block simulations, logic start-up and tracking, statistical eye |
| pi | 340 | 305 (330 at -5 C) | 401 | all 64 codes of both interpolators |
| sampler in `kudra`, one mismatch sample (mean, longest of 10) | 72, 84 | 58, 65 | 61, 71 | calibration search and thresholds, extracted pair |
| retimer | 259 | 270 | 272 | |
| demux | 171 | 184 | 188 | |
| rx_term | 2 | 1 | 2 | |
| logic | 288 | | | 43 cases in Icarus, no corner |

`signoff run signoff/kudra.toml` took 2751 s, of which the three planted faults took 788 s. `signoff run signoff/sampler_pair.toml` took 1209 s (DRC, LVS, extraction, the same mismatch bench with its 30 runs, and the layout fault). The Python tests took 1697 s. The whole `.ci/run` took 2797 s (46.6 minutes), over the 30 minutes aimed at, and the miss is listed in `signoff/pending`. Both configurations run the mismatch bench, because the locked rows of each ask for it. The lane deck is 1.6 to 1.8 times slower than in the run before the drawn pair (1.33 to 1.63 s a bit with schematic samplers on eight cores), from the extracted pairs' wiring and from six cores instead of eight. A run before this one, with both configurations on all eight cores, failed because the model bench passed its 15 minutes under a load of 17 to 20, so the cores are now split and the model bench may take 25 minutes.
