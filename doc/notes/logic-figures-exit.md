# Planted phase detector fault read as a crash

The first sign-off run planted `tests/faults/bbpd_votes_both_edges.patch` and reported the fault as not caught. The logic bench printed `failures = 1` but then exited with 1, and signoff takes a command that exits non-zero as a bench that could not run, not as a failed row, so no item went from pass to fail.

`tb/logic.tcl` now has a `figures` mode for sign-off, which prints the same figures and exits 0 whenever the benches ran, leaving failed checks to the `failures` figure. A compile error, a missing tool or an unparsed output still exits 1. `make test-logic` keeps the `all` mode, which exits 1 on any failed check. With that change the fault turns `logic_failures` from met to failed.
