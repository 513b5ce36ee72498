# Run-time collector test inputs

Written for the tests, no file comes from a run. `kudra/` has the folder layout that `signoff run` leaves: deck runs with `run.log`, a command run with `command.log` and a file of its own further down, a mismatch sample, a run whose ngspice prints `Total CPU time (seconds)`, and a fault's run. The tests copy it and set each log's time of change from its birth time, so the wall times are known.
