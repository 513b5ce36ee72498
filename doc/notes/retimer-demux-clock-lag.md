# Clock lag in the retimer and demux benches

The retimer and demux benches now clock their blocks as `pi` does. Each sampler clock (DSCK, DSCKB, ESCK, ESCKB) reaches its pair through an `sck_driver`, and each logic clock (DLCK, DLCKB, ELCK, ELCKB) reaches the retimer, the four demux5 and div5 through an `lck_driver`. Every driver is fed from a 50 ohm source with 60 ps edges and carries the slice's load:

| Clock | Load in the bench |
|---|---|
| DSCK, DSCKB, ESCK, ESCKB | 10 fF of wire and one comparator of a pair |
| DLCK | 30 fF, the retimer, four demux5 and div5 |
| DLCKB, ELCKB | 10 fF and the retimer |
| ELCK | 30 fF, the retimer and the dummy of five clock-pin inverter gates |

In the slice one converter output feeds both stages of a phase, and the logic clock lags by the difference of their delays, which on the first edges of these runs was 75 to 84 ps at tt, 55 to 62 ps at ff and 102 to 115 ps at ss. The benches must clock the retimer at exactly `lag_ps` (160 ps), the longest lag that the `pi` bench allows, so each logic clock has a source of its own. The retimer deck stops its transient at 2.2 ns, reads each lag from the first edges at the pins and moves each logic clock's source by its error with `alter`, then does the same at 5.2 ns from the fourth edges, because the first edges leave the operating point and lag up to 3 ps differently from the later ones. It then reads the lag at every fifth edge from the sixth on and stops with a message when one is more than 2 ps off or when a clock has no edge there. The lag varies by about 1 ps from edge to edge with the data, and the worst edge at tt was 1.96 ps off, so the 2 ps bound has little room.

The demux bench has no sampler clock, so the lag does not enter it. Its DIN streams stand in for the retimer's outputs, which the retimer launches from DLCK, so four flip-flops on a copy of the retimer's DLCK pin stage launch them, with a fifth as the stage's load. DIN then changes after the demux5 clock pin as RD0 to RE1 do in the retimer bench (`din_after_clock_ps` here against `hold_retimer_interval_ps` there). An earlier version with fixed sources changed DIN 30 ps after the pin at tt and 122 ps after it at ff, where the retimer's outputs change 24 ps after it. The three restarted dividers take an `lck_driver` of their own from the same source, so that DLCK carries only the slice's load.

The retimer bench also prints the hold and setup of the first capture, the transfer from the sampler outputs into the retimer's own clocks. At the stated lag this transfer had no hold at ff, and the retimer now has a delay stage ahead of it (see the note on the retimer's first capture without hold). Row `hold_sampler_to_retimer` holds `hold_sampler_margin_ps` at every corner.

## Figures

Every new figure is from `signoff sim signoff/kudra.toml BENCH --corner C --out build/signoff/NAME`, the retimer bench on commit 5b235a9 and the demux bench on commit 142fe3f, on the schematics with the extracted sampler pair. The old ones are from the clean-clone CI run of commit 6b2ec95, which printed no first-capture or DIN figures. Its divider-bench hold figures are not in that table, and the old demux deck gave 178.7 ps at tt beside these runs. LOAD, recovery and the divider's period stayed as they were at every corner.

| Figure | tt_1v20_27c old, new | ss_1v14_105c old, new | ff_1v26_m5c old, new |
|---|---|---|---|
| retimed bit errors | 0, 0 | 0, 0 | 0, 0 |
| setup into DLCK, worst node (ps) | 558, 573.4 | 320, 496.2 | 625, 626.2 |
| setup into the first capture (ps) | 628.7 | 550.7 | 787.6 |
| hold into demux5 from the retimer (ps) | 129.1, 128.4 | 200.9, 200.5 | 73.9, 95.3 |
| hold into the word flip-flops, lane's load (ps) | 170.8, 169.3 | 276.0, 272.1 | 99.7, 120.0 |
| hold into the first capture (ps) | 145.1 | 285.5 | 63.4 |
| word bit errors | 0, 0 | 0, 0 | 0, 0 |
| word change after CLK200 (ns) | 2.87 to 2.91, 2.86 to 2.90 | 2.80 to 2.86, 2.80 to 2.86 | 2.91 to 2.94, 2.90 to 2.93 |
| hold into the word flip-flops, divider bench (ps) | 177.7 | 276.4 | 109.4 |
| DIN change after the demux5 clock pin, demux and retimer benches (ps) | 36.3, 34.8 | 54.4, 53.1 | 24.5, 23.6 |

The first capture had no figure before. Its hold is set by D0 at every corner.

Two figures moved by more than 10 %. At ff the hold margins into demux5 rose from 73.9 to 95.3 ps and from 99.7 to 120.0 ps, while the intervals they are taken from stayed (22.2 and 23.6 ps from the retimer before and after the delay stage went in, 48.9 and 48.3 ps for the word flip-flops). The demux5 flip-flop's hold need moved from -53.7 ps to -71.7 ps. The sweep reads each sign of D edge 20 ps apart, and the rising edge at -71.7 ps lies next to the boundary, so it was taken in the run on commit c6172cb and kept on commit 5b235a9. Either value is a valid bound of the same need, which lies between -91 and -54 ps.

The setup into DLCK used to be set by D0, the sampler output itself. D0 now reaches its flip-flop behind the delay stage, so its setup is part of the first capture's figure, and the DLCK figure covers the four inner nodes that launch RD0 to RE1, whose worst is E1A at every corner. At tt and ff that is within 3 % of the old figure. At ss it rose from 320 to 496.2 ps, because the old figure was D0's own, the slow corner's latest 1 mV decision, which the first capture now takes with 550.7 ps.

At ss the sampler clocks come later than from the old bench's drivers (the first DSCK rise at 684 ps), and 40 of the 1 mV decisions of the pattern disagree with the sign of the test current at the slot centre (`decision_errors`, which no row reads). The slots were placed between the sampling instants of the old drivers, and the later clock most likely puts the slow corner's instant at the end of its slot, where the CTLE output already moves to the next slot's sign. We did not run the old deck at ss or look further. The retimed bits are compared with the decisions the samplers made, so `retimer_errors` does not depend on it, and tt and ff have no wrong decision.

## Run time

Every CPU figure is the user time of the whole `signoff sim`, from `/usr/bin/time`. The machine ran six to eight other simulations throughout, and the old retimer deck (commit 6b2ec95) took 318 CPU s at tt and the old demux deck 179 s beside these runs, against 147 and 86 s on a quieter machine.

| Bench | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c |
|---|---|---|---|
| retimer (CPU s) | 809 | 739 | 863 |
| demux (CPU s) | 247 | 224 | 233 |

Both benches are over the 150 CPU s they are allowed at every corner. In the retimer bench at tt the transient and its operating points took 711 s and the measurements 98 s. The logic clocks' own sources put edges 76 ps away from the sampler clocks' ones, and a test deck of 5 ns gave 662 time points with them against 529 with the edges together. The spare retimer, the delay stages and the driver stages add about 250 transistors to about 1625.

On this ngspice (ngspice-45), `rusage cputime` prints nothing, and `rusage totalcputime` prints `Total elapsed time (seconds) = N`, the process's wall time (a 1.5 s `shell sleep` added 1.5 s to it). The decks ended with `rusage totalcputime`, so their logs held that line, which on a busy machine reads high against the CPU time. They now write ngspice's own CPU seconds through `bench/cpu_time.tcl`, and `doc/notes/retimer-demux-time.md` has the later timings and the cuts made since.
