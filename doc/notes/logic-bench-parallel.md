# Logic bench cases side by side

`tclsh tb/logic.tcl all` and `figures` used to run the 57 cases one after another. They now list the cases from `run_cases` without running them, then start one child (`tclsh tb/logic.tcl cases DIR NAME ...`) for each case, at most `KUDRA_LOGIC_JOBS` at a time (4 unless set, and anything but a positive whole number is refused). Past the first child, more start only while the machine has spare cores (`doc/notes/spare-cores.md`). Each child runs its case in its own folder under `build/work/logic/cases` and marks where the case's output begins and ends, with its count of unknown outputs and its calibration flag state. The parent prints every case's lines and verdict in the order of the list, and adds up the figures. The three eye-scan cases of a corner that read one scan run share a child, so that run is not made three times. A child that crashes, or a case whose verdict or end marker is missing, fails.

On the same tree (commit b93e7bc's RTL and benches), the old serial runner printed exactly the same standard output as the new one at 2 and at 4 jobs, 57 cases and no failure each time. The machine was shared with other work throughout.

| Run | Wall time |
|---|---|
| serial runner | 309 s |
| `KUDRA_LOGIC_JOBS=2` | 190 s |
| `KUDRA_LOGIC_JOBS=4` | 103 s |

The children's own times add up to about 380 s. The longest are `jitter` (53 to 57 s), the eye-scan run of each corner with its three cases (23 s each), `timeout_state_4` (19 s) and the tracking cases (16 s each). Each child's time is written to `build/work/logic/case_times.txt`.

Splitting the cases showed one fault in the bench. `calibration_failure_flagged` was cleared only when a calibration-failure case read its flags and found them wrong, so an error that stopped the case before that (a failed compile, say) left the figure at 1. The case now clears the figure first and sets it back only once both runs have shown the right flags.

## Three cases at least

The bench has since grown to 79 cases, whose children add up to about 2,000 CPU s on an idle machine (`signoff sim` at commit 070d4e5 took 1,997 CPU s). In the clean-clone CI run of commit 070d4e5 the `logic` bench failed `logic_failures` in the slice's configuration, and again under the BBPD fault, so that fault could catch nothing. That run's printed output does not say why, and the bench passed on its own on the same commit. In CI every core is busy from the start, so past its first child the bench saw no spare core and ran its cases one at a time. At about twice the idle CPU time a case, that takes about an hour, past its 30-minute time-out, which is the likeliest cause. The bench now keeps at least three children going whatever the load (`logic_least_jobs`), and its time-out is 60 minutes.
