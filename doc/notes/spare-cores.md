# Spare cores for a bench's own runs

The lane, model and pi benches run their own ngspice decks through `run_entries` and `run_parallel_status` in `bench/spice_run.tcl`, and the logic bench runs its cases as child processes. A bench always has one of its jobs running. It starts a second one, and more, only while the machine has spare cores, and never more than its cap:

| Bench | Cap | Unset |
|---|---|---|
| lane, model, pi (ngspice runs) | `KUDRA_SPICE_JOBS` | every core (`nproc`) |
| logic (case children) | `KUDRA_LOGIC_JOBS` | 4 |

A `limit` given to `run_parallel` or `run_entries` is the cap for that call, so a bench that asks for one run at a time still gets exactly that.

## The signal

We read the fourth field of `/proc/loadavg`, the number of runnable tasks over the number of tasks (`5/1234`). The runnable count is what the scheduler holds on its run queues at the moment of the read, threads included, and the reading process is one of them. The spare cores are the cores less the other runnable tasks, never below zero:

    spare = max(0, cores - (runnable - 1))

While jobs wait, the bench reads the file every 2 s and starts the smallest of the spare cores, its cap less its running jobs, and its waiting jobs (`jobs_to_start` in `bench/spare_cores.tcl`). For example, `3.10 2.95 2.80 5/1234 56789` on 8 cores leaves 4 spare. A bench with one job running, a cap of 8 and five jobs waiting starts 4 more, and with a cap of 3 it starts 2.

We did not use the load averages in the first three fields, because they are exponential averages over 1, 5 and 15 minutes and lag a started job by minutes. The idle time in `/proc/stat` must be taken over an interval of a second or more, and a job started inside the interval shows up in it only in part, so right after a start it reports a core as idle that is already taken. The runnable count sees a job as soon as it runs.

## Why it is safe

A bench is never starved. With none of its jobs running it starts one whatever the load, so on a full machine it runs like a bench with a cap of 1 and still finishes.

A bench does not start more work than there are cores. It starts at most the spare count, and each job it starts is runnable at the next read. A task that sleeps for a moment (on a disk read or a pipe) is missing from one sample and would look like a spare core, so a core must be spare in both of the last two samples, taken 2 s apart. When a job of the bench itself ends, the older sample is dropped, because the core that job held is known to be free. Two benches that read the file within the same few milliseconds can still both take one spare core. The machine then carries one run more than its cores until a run ends, which is no worse than the fixed shares were.

Text that doesn't parse, a runnable count of zero or above the task count, or a missing file stops the bench with an error. It never counts as spare cores. `model/tests/test_spare_cores.py` checks these cases and the known answers above with the texts in `tests/cases/loadavg/`, and runs three short jobs once with a full machine (one after another) and once with spare cores (side by side).

## Every job waited in the first CI run

In the clean-clone CI run of commit b72a03b every bench ran its ngspice jobs one after another, even at the end of the run when six cores stood idle (the `model` bench at ss started its aperture deck only when its sweep ended, at a load average near 1). `machine_cores` took the core count from `nproc`, which follows `OMP_NUM_THREADS`, and signoff sets that to a bench's own share of one core. With one core and the bench's own job runnable, no core was ever spare. `machine_cores` now reads the machine's online processors with `getconf _NPROCESSORS_ONLN`, and a test runs it with `OMP_NUM_THREADS=1`. The logic bench's cases went through the same procedure, so they also ran one at a time in that run.

## A floor for the logic bench

Starting jobs only onto spare cores starves a bench with many short jobs when every core is busy from the start, as in CI. The logic bench's 79 cases add up to about 2,000 CPU s, so one at a time they would run for about an hour there. `jobs_to_start` therefore takes a least number of running jobs, one unless the bench says more, and the logic bench keeps at least three cases going. In the clean-clone CI run of commit 6293105 its cases then took 875 s of wall time and 1,834 CPU s. The tests check the floor on a full machine, with the cap and the queue below it, with spare cores above it, and that a floor below one or not a whole number is refused.
