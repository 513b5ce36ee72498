# Retimer and demux bench run time

The retimer bench is one 42 ns transient of the front end, both sampler pairs, the retimer, four `demux5`, `div5`, nine clock driver stages and the two spares of the hold sweeps, about 1,750 transistors now. The demux bench is one 30 ns transient of five `demux5`, four `div5`, the launching flip-flops and two `lck_driver` stages. Neither deck runs a search of one transient a trial: every hold need is swept inside the one transient, 10 ps a data edge. Kudra architecture (section Verification budget) allows each 150 CPU s a corner, and in the clean-clone CI run of commit 17a2152 they took 757 to 883 s and 242 to 274 s.

## Where the time goes

We cut a copy of the retimer's composed deck (commit 202cffc, tt_1v20_27c, schematics with the extracted sampler pair) to a 5 ns transient with the deck's saved vectors and read `rusage all`, at a load of about 5. Of 73.2 CPU s, device evaluation took 56.9 s and the matrix solves 1.4 s. The transient took 600 time points (13 rejected) and 3.6 iterations a point, so the step is set by the clock edges, not by the 20 ps limit. Every operating point failed its direct Newton solve and ended in dynamic gmin stepping, about 870 iterations or 16 s of device evaluation, and reading the kit and building the circuit took about 10 s. The old retimer deck found three operating points (the CTLE at rest, at 200 uA, and the transient's own).

Both decks used to keep every node of the circuit. The old retimer run's process grew to about 500 MB, against about 200 MB with the saved vectors at the same stage, and its measurement, several thousand `let` and `meas` lines, looks every vector up by name in that plot. The demux deck ran with a 10 ps step limit, which the divider bench's stand-in tests once needed (see the note on the divider bench's time step) and which sets most of its steps, since its few sources leave long quiet stretches.

## Attempts

Every run is `signoff sim signoff/kudra.toml BENCH --corner tt_1v20_27c` on the schematics with the extracted sampler pair, one ngspice at a time with one thread, on eight cores shared with other simulations. CPU s is the ngspice process's own from `cpu_seconds.txt`, wall s is the whole `signoff sim`, and the load is the one-minute load average at the start and the end of the run.

| Run | Commit | CPU s | Wall s | Load | Kept |
|---|---|---|---|---|---|
| retimer, unchanged | bd44588 | 657 | 661 | 3.7, 4.0 | |
| retimer, saved vectors | 71130ac | 534 | 538 | 5.6, 4.2 | yes |
| retimer, still bits held | 202cffc | 480 | 484 | 4.8, 3.0 | yes |
| retimer, one DC sweep | 3bc2612 | 571 | 576 | 5.8, 4.2 | yes |
| demux, unchanged | bd44588 | 245 | 246 | 3.8, 5.2 | |
| demux, saved vectors | 71130ac | 219 | 220 | 4.2, 5.0 | yes |
| demux, 20 ps step limit | 202cffc | 145 | 147 | 2.9, 3.4 | yes |

**Saved vectors.** Each deck saves only the nodes and currents its measurement reads. Every figure of both decks came out the same to the last digit. That took 123 CPU s off the retimer run and 26 s off the demux run, at a similar or higher load.

**Still bits held.** The 28 trim bits and `CAL` of the retimer bench never change, so each is now held through its route alone (`control_held`), as the interpolator sweep holds its still bits. That takes 29 `sg13g2_buf_1` (116 transistors) out of the deck. `setup_sampler_ps` moved from 628.72 to 628.71 ps and every other figure stayed.

**One DC sweep.** The CTLE's rest and 200 uA points are now the two points of `dc iap 0 200u 200u`, so the second starts from the first. On the same cut copy, the two operating points took 50.7 CPU s and 1,736 iterations, and the sweep 31.1 s and 974 iterations. The whole run took more CPU than the one before it, on a busier machine, so the 20 s it saves is smaller than the run-to-run spread. The transimpedance moved in its seventh digit and every timing figure stayed as in the run before.

**20 ps step limit in the demux deck.** This is the divider bench's limit before the stand-in failure, and the stand-in tests of the deck (`model/tests/test_demux_deck.py`) pass with it now. It took a third off the run.

| Demux figure | bd44588 | 202cffc |
|---|---|---|
| `flop_hold_ps` (swept at 10 ps) | -96.45 | -94.66 |
| `hold_load_interval_ps` | 81.20 | 81.26 |
| `hold_load_margin_ps` | 177.65 | 175.92 |
| `din_after_clock_ps` | 36.26 | 36.84 |
| `word_delay_min_ns`, `word_delay_max_ns` | 2.8622, 2.9022 | 2.8611, 2.9021 |
| CLK200 and LOAD period (ns) | 4.9998, 5.0016 | 4.9985, 5.0014 |
| `demux_clock_pin_ff`, `div5_clock_pin_ff` | 2.950, 3.000 | 2.881, 2.944 |

The margin moved by 1.73 ps, within 2 ps and within the sweep's 10 ps, and the clock pin charge, which integrates the pin current over the coarser steps, by 2 %. Word errors, LOAD, recovery and the divider's restarts stayed.

**A 40 ps step limit in the retimer deck.** On the cut copy it took 82.7 CPU s instead of 73.2 s, with 37 rejected points instead of 13 and 549 accepted instead of 587. Not kept.

## Other corners

The decks of commit 3bc2612 at the other corners, one after another, against the clean-clone CI run of commit 17a2152 (Kudra README, section Results) and, for the demux bench's margin, the note on the clock lag in the retimer and demux benches:

| Figure | ss_1v14_105c, 17a2152 | ss_1v14_105c, 3bc2612 | ff_1v26_m5c, 17a2152 | ff_1v26_m5c, 3bc2612 |
|---|---|---|---|---|
| retimed bit errors | 0 | 0 | 0 | 0 |
| hold into the first capture (ps) | 285.5 | 285.47 | 63.4 | 63.43 |
| hold into demux5 from the retimer (ps) | 200.5 | 200.52 | 95.3 | 95.32 |
| hold into the word flip-flops, lane's load (ps) | 272.1 | 272.06 | 120.0 | 120.03 |
| word bit errors | 0 | 0 | 0 | 0 |
| word change after CLK200 (ns) | 2.80 to 2.86 | 2.80 to 2.86 | 2.90 to 2.93 | 2.90 to 2.93 |
| hold into the word flip-flops, divider bench (ps) | 276.4 | 275.7 | 109.4 | 107.0 |
| DIN change after the demux5 clock pin, divider bench (ps) | 54.4 | 54.8 | 24.5 | 25.4 |

The divider bench's hold and DIN figures come from that note's runs, not from 17a2152. At ff the hold moved by 2.4 ps, within its sweep's 10 ps, because the flip-flop's need came out at -51.75 ps there. Every row was met.

| Run | Commit | CPU s | Wall s | Load |
|---|---|---|---|---|
| retimer, ss_1v14_105c | 3bc2612 | 540 | 544 | 1.7, 2.0 |
| retimer, ff_1v26_m5c | 3bc2612 | 644 | 647 | 2.0, 3.0 |
| demux, ss_1v14_105c | 3bc2612 | 155 | 157 | 3.0, 2.1 |
| demux, ff_1v26_m5c | 3bc2612 | 165 | 166 | 2.1, 2.0 |

## What is left

The demux bench met its 150 CPU s at tt with 145 s, and missed it at ss and ff with 155 and 165 s, all at a load of 2 to 3. The retimer bench misses it by a factor of 3.6 to 4.3 even at a load of 2. Its cost is the device evaluation of about 1,750 transistors over 42 ns, at about 120 time points a nanosecond, and none of its transistors or nanoseconds can go without a figure going with them: the words need case B to 37.6 ns and the capture windows reach past 41 ns, and the hold sweeps need their 36 edges. The logic clocks' own sources add time points, since their edges fall 60 to 80 ps after the sampler clocks' ones and ngspice cuts the step to a tenth at every source corner, but they are what holds the lag at `lag_ps`. Both misses stay in `signoff/pending` with their figures.
