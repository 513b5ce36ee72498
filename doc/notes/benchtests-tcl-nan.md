# Tcl takes nan as a number

The model bench first checked the sampler bench's figures with `string is double -strict`, which accepts `nan`, `inf` and `-inf`. A sampler figure of `nan` would have gone into the loop table as an offset, and the table writer would only have caught it later. The readers in `bench/blocks.tcl` now accept only a finite decimal number (`finite_number`), and `model/tests/test_bench_scripts.py` feeds them a missing figure, a `nan` and a trim step that lowers the threshold.
