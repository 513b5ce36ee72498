# Results table test inputs

Written for this project, no file comes from a run. `small.toml` with `small.limits.toml` holds one row of each form (every corner, one corner, mismatch samples, a stretch row, a band, an `at` condition, a pending row), `values.csv` gives them values in sign-off's format, and `expected.md` is the table that `datasheet_table.py` must make from them with `pending`. The tests break `values.csv` in memory, one fault at a time.
