# Run times and CPU seconds

Every bench run prints its own CPU seconds as a line `cpu_seconds = N`, and `bench/run_times.tcl` reads them from the run folders that `signoff run` leaves, together with each run's wall time. `.ci/run` prints the collector's tables at the end, beside the CPU seconds of the whole run.

## The CPU line

A command bench prints the user and system time of its own process and of every child it has waited for (fields 14 to 17 of `/proc/self/stat` over `getconf CLK_TCK`), through `cpu_seconds_line` in `bench/cpu_time.tcl`. The flow, the logic, channel, lane, model and pi benches print it last.

A deck ends its `.control` block with

    shell tclsh $ROOT/bench/cpu_time.tcl

which finds the ngspice process above it and writes that process's user and system time into `cpu_seconds.txt` in the run folder. Every deck of the benches does so. The line once went to standard output, but ngspice's own output was still in its buffer then, and in the first clean-clone CI run of these decks it landed inside the `lsb_data_mv` line of a sampler deck, so the lane bench at ss found no such figure and stopped. We don't use ngspice's own `rusage`, because the ngspice-45 on this machine has no CPU clock built in. `rusage cputime` prints nothing on its first call, and `rusage totalcputime` prints `Total elapsed time (seconds) = N`, the wall time since ngspice started. A 2000 ns transient of an RC at 0.1 ps steps, after a `shell sleep 2`, printed 79.112 s there, against 77.14 s of CPU (66.51 s user and 10.63 s system from `/usr/bin/time`). An ngspice built with `getrusage` prints `Total CPU time (seconds) = N` instead, and the collector takes that line as well.

## Run folders

`signoff run signoff/NAME.toml` leaves its runs in `build/signoff/NAME/spec/BENCH/RUN/`, and `signoff sim` in `build/signoff/NAME.sim.BENCH/spec/BENCH/RUN/`. RUN is the corner (`tt_1v20_27c`), the corner with a mismatch sample (`tt_1v20_27c_sample_1`), or the corner with an `at` point (`tt_1v20_27c_temp_105_vdd_1.14`). A deck's folder holds `run.sp`, `cells.spice`, `run.log.cmd` and its output in `run.log`. A command's folder holds `header.spice`, `cells.spice`, `command.log.cmd` and its output in `command.log`, with whatever the bench writes below it. A fault's runs go to `build/signoff/NAME/faults/FAULT/run/spec/BENCH/RUN/`, and the runs without a fault that it is compared with to `faults/clean-spec/run/spec/`.

Signoff writes a run's deck, cells and command line when it queues the run, and makes the log when the run starts. A queued `rx_term` run at tt (`signoff sim signoff/kudra.toml rx_term --corner tt_1v20_27c -j 1`, commit f8022fd) had its files written at 22:49:26.5, its log made at 22:49:29.98 and ended at 22:49:32.97, so the first file of the folder would have given 6 s for a 3 s run. The collector therefore takes the wall time from the log's birth time (`stat -c %W`) to the newest file anywhere in the folder, and fails on a file system that gives no birth time. The times in the README that came from the first and last file of a folder can include time spent in signoff's queue.

## The collector

`tclsh bench/run_times.tcl build/signoff/kudra build/signoff/sampler_pair` (or `make run-times`) finds every `spec` folder below each configuration's folder, its own and those of the faults, and prints one row a run (configuration, the path down to the `spec` folder, bench, run, wall and CPU seconds), then one row a bench with its runs, its longest wall time and its CPU seconds summed, and then `runs`, `cpu_seconds_total` and `longest_wall_seconds`. A run folder without exactly one of `run.log` and `command.log`, a log without a CPU line or with two, a value that isn't a finite number of at least zero, a bench folder without runs and a configuration without a `spec` folder all fail with the path. The tests in `model/tests/test_run_times.py` use the folders in `tests/cases/run_times/`, with the times set by the test.

The collector's total covers the bench runs only. The whole run's CPU seconds, from bash's `times` at the end of `.ci/run`, also hold the build, `make test`, signoff's own steps, DRC, LVS and extraction.
