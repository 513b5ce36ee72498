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

Every figure below comes from one `signoff run signoff/kudra.toml` of this tree in a fresh clone, on the xschem schematic netlists with estimated wire loads and the kit's junction areas. Nothing is extracted from a layout yet, and no figure comes from the statistical model except where the row says so.

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors (data, and edge bits between equal data bits) | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared after the 40-bit preamble | 170 | 170 | 170 | at least 127 | lane |
| Order of the PRBS received (linear complexity) | 7 | 7 | 7 | at least 7 | lane |
| Launch into a matched 100 ohm load (mVppd) | 200 | 200 | 200 | at most 200 | lane |
| Eye height at the sampler input, at the sampling instants (mV) | 169.8 | 182.2 | 152.7 | at least 50 at ss | lane |
| Energy of the slice, clock buffers and divider included (pJ/bit) | 3.94 | 3.41 | 4.57 | at most 14 at tt | lane |
| Noise-free model eye height against the transistor eye (%) | 4.9 | 4.2 | 5.6 | at most 20 | lane, model and schematic |
| Noise-free model eye width against the transistor eye (%) | 0.2 | 0.1 | 0.4 | at most 20 | lane, model and schematic |
| Edge votes at two codes below / above the model's lock (early, late) | 11/0, 0/20 | 11/0, 0/20 | 11/0, 0/20 | early below, late above | lane |
| Data sampling clock against the model's instant (ps) | 0.6 | 0.9 | 1.7 | at most 7.8 | lane |
| Interpolator codes over one period | 64 | 64 | 64 | 64 | pi |
| Interpolator INL, worst of both instances and phases (deg) | 2.1 | 4.9 | 5.5 | at most 18 | pi |
| Shortest logic clock pulse across a quadrant crossing (ps) | 487 | 381 | 491 | at least 350 | pi |
| Data-to-edge and half skew, mean (ps) | 0.0, 0.3 | 0.0, 1.0 | 0.0, 0.1 | at most 7.5 | pi |
| Coupling time constant (ns) | 175 | 196 | 129 | at least 140 at tt, 100 | rx_term |
| Far-end rejection with CAL asserted (dB) | 26.2 | 22.9 | 29.7 | at least 20 | rx_term |
| Retimed bit errors, 1 mV and large sampler input | 0 | 0 | 0 | 0 | retimer |
| Word change after CLK200 rises (ns) | 2.86 to 2.91 | 2.80 to 2.86 | 2.91 to 2.94 | 1.5 to 3.5 | demux |

The channel ladder has 5.05 dB of differential loss at 1 GHz, pads excluded, and its ngspice pulse response agrees with the inverse FFT of its scikit-rf S21 within 0.03 % of the peak (`tclsh bench/channel_check.tcl`, run on its own, since no row reads it). The logic bench runs 12 cases with no failure in Icarus on the RTL. There, falling-edge jitter of 0.1 UIpp moves the lock code by less than 0.001 code, while a reference detector that votes on both edges (in the testbench only) moves by 1.3 codes. No output is unknown after reset.

The transistor eye at tt, from the same run (`doc/plots/lane_eye_tt_1v20_27c.png`, written by `make lane`), with the half-0 and half-1 data sampling instants marked:

![Transistor eye at tt](doc/plots/lane_eye_tt_1v20_27c.png)

The statistical model, from `signoff sim signoff/kudra.toml model` at each corner on the same schematic blocks, gives these figures (an estimate from the model, not a measured error rate). It assumes the specification's jitter (falling edges late by 0 to 0.1 UI, 0.01 UI rms on every edge), the front end's noise from a `.noise` run, the interpolator delays and INL from the `pi` bench, the residual offsets that the product calibration leaves on the model, and the dither of the product loop tracking 200 ppm on the model. `doc/design.md` describes the method.

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Bench |
|---|---|---|---|---|---|
| Sampling margin at lock to the 1e-12 eye edge, worst code and half (UI) | 0.318 | 0.308 | 0.309 | at least 0.15 | model |
| Channel loss at 1 GHz, pads excluded (dB) | 5.05 | 5.05 | 5.05 | at least 5 | model |
| Edge offset chosen by the model (codes) | 15 | 15 | 15 | | model |
| Model bench wall time (s) | 243 | 238 | 247 | | model |

Not built yet, and listed in `signoff/pending`: the eye scan, the drawn sampler pair and its extraction, the OpenROAD flow, the layout fault, and the datasheet.

## Running it

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13, Tcl 8.6, GNU Make, Python 3.11, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must be installed under `$PDK_ROOT/ihp-sg13g2`. The Python packages (NumPy, SciPy, scikit-rf, Matplotlib, pytest) are installed into `.venv` from `model/requirements.txt` by the Makefile. Every package named in the specification is served by the registry, so no substitute is used.

| Command | What it does |
|---|---|
| `make test` | runs the Python tests (`pytest model/tests`) and the lint and synthesis check of the logic. This is the test command. |
| `make check` | runs `.ci/run`: the tests, and `signoff run` on every configuration in `signoff/` side by side. |
| `make logic` | runs the logic bench in Icarus (`tclsh tb/logic.tcl all`), which sign-off also runs as its `logic` bench. |
| `make lane` | builds the netlists and runs the lane bench at typical (`CORNER=...` for another corner). It prints the figures and writes the transistor eye, the statistical eye and the bathtub plots. |
| `make model` | runs the model bench at typical (`CORNER=...` for another corner): the block simulations, the product start-up and tracking on the model, and the statistical eye. It prints the sampling margin and writes the statistical eye and bathtub plots. |
| `make crossed` | runs the short block benches at the crossed corners, outside CI (`doc/notes/crossed-corners.md`). |

`signoff` judges every row of `signoff/kudra.toml` against the specification's locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. That is the state of Kudra today, since large parts of the specification are not built yet.

## Run time

The lane bench prints the wall time of its transistor deck, which runs on one ngspice thread (254 UI of transient with every block in transistors). Two `.ci/run` runs of this tree in fresh clones on the same 8-core machine gave these figures, so the spread between runs is about a third.

| Corner | Lane deck, first run (s) | Per simulated bit | Lane deck, second run (s) | Per simulated bit |
|---|---|---|---|---|
| tt_1v20_27c | 447 | 1.76 | 593 | 2.33 |
| ss_1v14_105c | 389 | 1.53 | 531 | 2.09 |
| ff_1v26_m5c | 534 | 2.10 | 696 | 2.74 |

Both are above the 1.5 s a bit aimed at for tt. A whole lane bench at one corner, with the front-end AC run, the `pi` bench, the aperture search, the model and the logic, takes 12 to 16 minutes. The complete `.ci/run` took 19 and 26 minutes of wall time (64 and 89 CPU minutes), of which `signoff run` took 15 and 21.
