# Run-time collector test inputs

Written for the tests, no file comes from a run. `kudra/` has the folder layout that `signoff run` leaves: deck runs with `run.log` and the `cpu_seconds.txt` that `bench/cpu_time.tcl` writes beside it, a command run with `command.log` and a file of its own further down, a mismatch sample, a run whose CPU file holds ngspice's own `Total CPU time (seconds)` line, and a fault's run. The tests copy it and set each log's time of change from its birth time, so the wall times are known.
