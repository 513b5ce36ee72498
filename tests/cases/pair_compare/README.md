# Pair comparison test inputs

These are the run folders and logs that `bench/pair_compare.tcl` reads, cut down for `model/tests/test_pair_compare.py`.

`sampler/` holds a `signoff sim` folder of the `sampler` bench at tt_1v20_27c with three mismatch samples. Its run logs are the last lines of samples 1, 7 and 4 of a schematic run, renumbered 1 to 3, and its `values.csv` lists their offsets as `signoff sim` writes them (CRLF line ends). The worst offset is in sample 2, the least reach up in sample 3 and the least reach down in sample 2, so a swapped figure or a sample left out changes the answer.

`aperture/` holds the end of an `aperture` run log at tt_1v20_27c on the schematic, and the `values.csv` that `signoff sim` writes for it, which is empty because no row reads that bench.

`layout_passed.log` is written in the format of `signoff run signoff/sampler_pair.toml --only lvs,pex -v` for a pair that passes both checks, with figures chosen for the test.
