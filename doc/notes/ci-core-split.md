# CI core split

`.ci/run` takes every share from the machine's core count (`nproc`), in one place in the script:

| Share | Rule | 8 cores | 2 cores |
|---|---|---|---|
| slots of `signoff run signoff/kudra.toml` (`-j`) | one a core | 8 | 2 |
| slots of `signoff run signoff/sampler_pair.toml` (`-j`) | a quarter of the cores, at least 1 | 2 | 1 |
| `make test` | beside both, one process | 1 | 1 |
| ngspice runs inside the lane, model and pi benches (`KUDRA_SPICE_JOBS`) | at most one a core, past the first only onto spare cores | 8 | 2 |
| cases of the logic bench at once (`KUDRA_LOGIC_JOBS`) | at most one a core, past the first only onto spare cores | 8 | 2 |
| flow threads (`KUDRA_FLOW_JOBS`) | half the cores, at least 1 | 4 | 1 |

The run is bound by throughput, not by its longest chain (Kudra architecture, section Verification budget), so what matters is that no core stands idle while work waits. The slots therefore add up to a little more than the machine. A slot often holds a process that mostly waits (a bench's Tcl parent between its ngspice runs, Magic, signoff's own steps), and a short queue costs less than an idle core. On 8 cores the run starts with 8 slots for the slice, 2 for the drawn pair and the tests, and comes down to the cores once the tests and the drawn pair's short list (DRC, LVS, extraction, three nominal sampler runs and the layout fault) have ended.

The fixed shares before this kept the lane, model and pi benches at two ngspice runs each, whether the machine was full or idle. At the end of the slice's corner phase the three lane benches each ran one long deck and left the other cores idle, which added up to about 10,000 core-seconds over the run of commit 6b2ec95 (design review U7). Now a command bench and the logic bench always run one job and start more only while the machine has spare cores, up to the caps above (`doc/notes/spare-cores.md`). So they fill the cores that the deck benches and the other configuration leave free, and hold back when the slots are full.

The flow and the logic bench start only once every corner run of the slice has started. The flow's OpenROAD threads are fixed for the whole run and can't follow the load, so it gets half the cores, about what the corner phase leaves free by then. On 2 cores everything still runs, one deck bench a core with the drawn pair and the tests beside them, and the flow on one thread.

## What was checked

Nothing here has been timed in a whole CI run yet. The clean-clone `.ci/run` with this split comes later, and until then the `ci_wall_time` row of `signoff/pending` stands on the run of commit 6b2ec95. What was run:
- `bash -n .ci/run`, and the share block of the script with `nproc` standing at 1, 2, 4, 8 and 16 (slots 1, 2, 4, 8, 16 for the slice and 1, 1, 1, 2, 4 for the drawn pair, flow threads 1, 1, 2, 4, 8).
- The script's reading of bash's `times` on a known text (`0m0.010s 0m0.004s` and `401m3.250s 12m1.500s` give 24785 s).
- The end of the script, with `bench/run_times.tcl`, on the folders of `signoff sim signoff/kudra.toml rx_term --corner tt_1v20_27c` and `signoff sim signoff/kudra.toml channel` (commit b27680a): five runs, 20.3 CPU s. On folders whose command benches print no CPU line it fails, as it must.
- `model/tests/test_spare_cores.py` and `model/tests/test_run_times.py`.
- The logic bench's seven `timeout_state_*` cases, `KUDRA_LOGIC_JOBS=1 tclsh tb/logic.tcl all 'timeout_state_*'` (commit 904b11d): all passed, and the bench printed `cpu_seconds = 122.55` against 122.29 s user and 0.29 s system from `time` around it.

## Earlier splits

Each of these was a clean-clone `.ci/run` on the 8-core machine.

| Commit | Split | Result |
|---|---|---|
| e096248 | three slice benches at once, two ngspice runs in each command bench, one drawn-pair sample at a time, the tests on one core | stopped after 57 minutes, with the slice's sampler bench just started (lane benches 34 to 41 minutes) |
| cf735cb | five slice slots, two drawn-pair slots, flow on four threads | stopped after more than 110 minutes with no failure, the fault that reruns the model bench at every corner taking about 27 minutes |
| 28debad | six slice slots, flow on six threads | passed in 5829 s |
| 6b2ec95 | six slice slots, two drawn-pair slots, two ngspice runs in each command bench, flow on three threads, logic bench four cases at a time | passed in 5589 s and about 24,000 CPU s. The corner phase took 3630 s, set by the lane benches (1659 to 1878 s), and the faults 1932 s. The flow (672 s) and the logic bench (470 s) ran beside the end of the corner phase. |
